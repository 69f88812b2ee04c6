Datasheet curves
================

These are the channel's main curves at tt (3.3 V, 27 C), all from the transistor channel with
the CSA core simulated from its extracted layout (Magic, capacitance only, parallel fingers
merged) and the other leaves from their schematics. ``make curves`` draws every plot from one
set of runs. It runs each bench once with
``signoff sim -j 2 benches/datasheet.toml BENCH --corner tt --out build/curves/BENCH`` and then
``python3 -m benches.curves``, which reads the run folders and writes the PNG files in doc/.
benches/datasheet.toml includes the channel's configuration, so the inl, loop, power-up and
cross-talk curves come from the sign-off benches themselves, read by the same measurement code.
It adds three command benches of its own, pulses, leakage and overload. The target fails at the end if any
run or plot failed. Every figure below comes from one run of ``make curves``, except where a
section says otherwise. On the present channel (2026-12-21, with the range resistors lengthened
for the 200 ns peaking time) the pulses, linearity, loop, power-up, cross-talk and overload
benches were rerun with the target's own commands (each bench's ``signoff sim`` into its folder
under build/curves, several at once, then ``python3 -m benches.curves`` with those plots named).
The leakage sweep was rerun on it from 0 to 750 nA, where signoff's 60-minute limit for one bench
stopped it before it wrote its table, so leakage.png and the Leakage tolerance table below are
from the channel before the pole-zero repair; that section gives the new sweep's figures first.

Pulse shape over the trim code
------------------------------

.. image:: pulses.png

A 100 fC charge from the 270 pF detector at each of the eight trim codes, in both ranges, shown
as the output minus a run without charge (bench pulses), against the time from the charge's
centroid. The trim scales every integrator capacitor by 0.72 + 0.1 code, so the peaking time
goes from 641 ns to 1022 ns in the 800 ns range and from 167 ns to 243 ns in the 200 ns range,
and the peak falls as the pulse widens (116.9 mV to 74.3 mV, and 65.6 mV to 46.3 mV). Code 3
gives 93.9 mV at 812 ns, as the pulse bench does, and 56.2 mV at 204 ns. The short ticks on the 200 ns edges fall on edges of the sampling clock, where
the switch's kick-back in the quiet run does not cancel exactly.

Linearity
---------

.. image:: inl.png

Each peak's distance from the least-squares line through the peaks of 4 fC to 400 fC, in per cent
of the largest peak, from the inl800 and inl200 benches (code 3). The largest residual is 0.17 %
at 800 ns (full scale 372 mV) and 0.54 % at 200 ns (231 mV), against the specification's 2 %.

Loop gain
---------

.. image:: loops.png

The loop gain of every feedback loop that sign-off checks, by double injection at the same
breaks as the csa_loop, sk_loop, buf_loop and ref_loop benches, at every setting those benches run
at tt. A dot marks each unity-gain crossing, and the legend gives the phase margin. The
Sallen-Key loops have an inner positive-feedback path, so their phase leads past +180 degrees
and the margin is read as the phase less 180 degrees.

==================  ============================  =============  =================
Loop                Settings                      Gain at 10 Hz  Phase margin
==================  ============================  =============  =================
CSA                 0 pF and 270 pF, both ranges  100 to 107 dB  62.8 to 102.9 deg
CR follower         both ranges, codes 0 and 7    53 dB          84.3 to 104.9 deg
Sallen-Key 1        both ranges, codes 0 and 7    74 dB          85.3 to 94.2 deg
Sallen-Key 2        both ranges, codes 0 and 7    74 dB          85.3 to 96.3 deg
Output buffer       800 ns, code 3                87 dB          60.4 deg
Reference follower  800 ns, code 3                88 dB          86.1 deg
==================  ============================  =============  =================

Power-up
--------

.. image:: powerup.png

The powerup bench ramps the supply, both reference DAC outputs, the bias currents and the control
pins from zero in 10 us and follows the channel for 1.5 ms, in both ranges at code 3. The
references settle through their 1 kohm and 100 nF, the CSA output and out swing widely while the
references come up, and the baseline then settles onto the DC point (49.27 mV above vref in the
800 ns range, 12.65 mV under it in the 200 ns range). It stays within 1 mV of it after 787 us and
570 us.
The bench writes the nodes of the upper panels to powerup_nodes.txt beside its own record.

Cross-talk
----------

.. image:: crosstalk.png

The xtalk bench: 400 fC into one channel at 800 ns, code 3, with a second channel on the same
vref, vrefs and vgf, each output less a quiet run. The hit channel peaks at 372.4 mV. The
neighbour's output rises by about 9 uV during the pulse, and its largest excursion, 13.7 uV or
0.0037 % of the peak (the bench's figure, against the 0.1 % of the channel's own row), is a narrow
spike on an edge of the sampling clock, 1.2 us after the charge, where the two runs' time steps
differ.

Leakage tolerance
-----------------

On the present channel the sweep ran at tt from 0 to 750 nA (800 ns, code 3) before signoff
stopped the bench. The output idles 20.7 mV under vref with no leakage, 49.3 mV over it at 100 nA,
189.0 mV at 300 nA and 501.9 mV at 750 nA (0.70 mV per nA), the CSA 290 mV over vref at 100 nA.
Against its 372.4 mV at 100 nA the 400 fC peak moves +0.2 % with no leakage, +0.8 % at 25 nA,
-0.6 % at 200 nA, -1.1 % at 300 nA, -2.4 % at 400 nA, -4.5 % at 500 nA and -12.7 % at 750 nA, so
it keeps within 2 % from no leakage up to 377 nA (the leakfit bench's bisection in the sign-off
run). The CSA's linear limit stays near 1.2 V over vref and its headroom at least 687 mV. The
picture, the table and the rest of this section are from the channel before the pole-zero repair.

.. image:: leakage.png

The leakage bench sweeps the detector's leakage from 0 to 1 uA at 800 ns and code 3 (the code
that the trim finds at tt), with a 400 fC charge and a quiet run at each point. The fixture's
detector diode takes its saturation current from the parameter ileak, 100 nA unless a deck sets
it, so that every other bench sees the detector unchanged. For each point the table gives the
output's and the CSA output's idle levels above vref, the CSA's linear limit and its headroom,
and the 400 fC peak against its value at the bench detector's 100 nA.

The CSA's linear limit is defined from its loop gain at 10 Hz. The bench opens the CSA loop at
the same break as csa_loop and puts a DC voltage in the break, which lifts the amplifier's output
while Mf and the leakage hold the feedback side where they are. The limit is the output level at
which the loop gain has fallen to half (6 dB below) its value at the idle level, interpolated in
log gain between steps of 100 mV. The headroom is the limit less the idle level.

============  =============  =============  ==============  =============  ============  ================  ==============
Leakage (nA)  out idle (mV)  CSA idle (mV)  CSA limit (mV)  Headroom (mV)  CSA top (mV)  400 fC peak (mV)  Against 100 nA
============  =============  =============  ==============  =============  ============  ================  ==============
0             0.2            0.1            1070            1070           275           323.5             -6.13 %
25            19.1           46.4           1062            1016           318           333.2             -3.32 %
50            38.4           77.6           1060            982            347           338.8             -1.71 %
75            57.7           101.0          1058            957            368           342.3             -0.69 %
100           76.9           119.9          1057            937            385           344.6             +0.00 %
150           115.2          150.1          1058            908            412           347.5             +0.82 %
200           153.2          174.6          1058            883            434           349.0             +1.27 %
300           228.1          214.2          1057            843            470           349.9             +1.53 %
400           301.8          247.1          1059            812            501           349.4             +1.38 %
500           374.2          276.0          1059            783            527           348.1             +1.01 %
600           445.3          302.2          1058            756            551           346.6             +0.56 %
700           515.1          326.4          1058            732            574           346.5             +0.53 %
750           549.6          337.9          1059            721            586           347.7             +0.89 %
800           583.8          349.0          1060            711            597           347.3             +0.78 %
825           600.8          354.5          1060            706            603           345.6             +0.27 %
850           617.7          359.9          1061            701            608           337.5             -2.08 %
875           634.5          365.2          1061            695            613           325.5             -5.55 %
900           651.3          370.5          1060            689            618           322.6             -6.41 %
950           684.6          380.8          1059            678            628           298.0             -13.55 %
1000          717.6          390.9          1058            667            638           274.4             -20.37 %
============  =============  =============  ==============  =============  ============  ================  ==============

The 400 fC peak stays within 2 % of its value at 100 nA (the specification's nonlinearity limit)
from 45 nA to 849 nA of leakage, interpolated between the points on either side of each crossing
(the bench's fit_low_na and fit_high_na). The largest leakage at which the 400 fC pulse still
fits is therefore about 850 nA, at tt, 800 ns and code 3.

The output's swing sets that limit, not the CSA. The output idles 0.72 mV to 0.77 mV higher for
each nA of leakage, because the pole-zero copies return the leakage through Rd and the gain of 2.5
and the buffer's gain of 2 follow, and out rises little beyond 0.95 V to 1 V above vref (about
2.3 V). At 850 nA the pulse tops out at 955 mV above vref, and at 1 uA at 992 mV, having lost 20 %
of its height.
The CSA keeps at least 667 mV of headroom over the whole sweep (at 1 uA), and the top of its
400 fC step stays more than 400 mV below its linear limit, which sits near 1.06 V above vref at
every leakage. Mf carries 1 uA with 391 mV across it.

Below 45 nA the peak falls short by more than 2 %, by 6.1 % with no leakage, while the peaking
time stays at 801 ns. The CSA's own step grows as the leakage falls (275 mV above its idle level
with none against 265 mV at 100 nA), so the loss does not come from the CSA's step. The pole-zero
stage, whose copies of Mf work at their own current and drain voltage, is the likely place, but
the cause has not been traced further.

Overload
--------

.. image:: overload.png

The overload bench puts 2 pC and 10 pC (20 and 100 times the 100 fC of the pulse bench) into the
270 pF detector in both ranges at code 3, and runs the same record without charge. The recovery
time is the time after the charge from which the output stays within 1 mV of the run without
charge. The bench also compares the CSA output and the line that holds the gates of Mf and its
copies with the run without charge over the last fifth of the record, and fails if any of the
three is still more than 1 mV away there, so a channel that latches or hangs on a clipped node
fails the bench rather than reporting a long recovery.

======  ======  ====================  =============  =============================
Range   Charge  Largest excursion     Recovery time  Left over, last fifth of the
                of out                to 1 mV        record: out / CSA / gates
======  ======  ====================  =============  =============================
800 ns  2 pC    966 mV                4.24 us        0.02 / 0.16 / 0.13 mV
800 ns  10 pC   1157 mV               4.95 us        0.06 / 0.52 / 0.45 mV
200 ns  2 pC    683 mV                1.71 us        0.01 / 0.16 / 0.14 mV
200 ns  10 pC   1160 mV               2.29 us        0.02 / 0.53 / 0.47 mV
======  ======  ====================  =============  =============================

Both charges drive the channel to the top of its swing (the output reaches 1.0 V to 1.2 V above
its idle level at 800 ns and 0.7 V to 1.2 V at 200 ns), far short of what Q/Cf would give, so
10 pC costs only 0.7 us more than 2 pC at 800 ns and 0.6 us at 200 ns. The channel comes back to
its idle state after every hit, and no stuck state was seen. The figures come from one run of the
overload bench at tt on the present channel, with the CSA core extracted; the maximum excursion
is lower than on the channel before (1.4 V to 1.9 V at 800 ns), whose output buffer was class AB.
