Design failures
===============

Each entry gives what was seen, its cause and the fix.

CSA loop read a negative loop gain at low frequency
---------------------------------------------------

The first csa_loop run at tt and 270 pF gave a loop gain of -59 (35 dB at 180 degrees) below 1 kHz
and a meaningless phase margin. The pole-zero copies and Rd of cr_pz return the CSA output's DC
current to vref, which reaches the pair's reference gate through the 1 kohm of the reference DAC.
That path is positive feedback with a DC loop gain of about A/180, and with cr_pz on the amplifier
side of the break it stayed closed inside the measured loop. cr_pz now hangs on the feedback side of
the break (``csa_fb``), so both paths are opened together and the loop gain reads 87 dB at DC. In
the closed channel nothing changes. The same return path is the cross-talk case of the second plan
review (shared vref), which stays open in the pending list.

The first sk_loop run met the same path one level down: the follower's and both Sallen-Key loops
read 28 dB at 180 degrees below 1 kHz, because the output buffer's divider also returns to vref.
Each shaper stage's input now hangs on the feedback side of the previous stage's break, so the
three loops read 86 dB at DC.

Wide devices outside the kit's model bins
-----------------------------------------

A 1.6 mm wide mirror device failed with "could not find a valid modelname". The g5v0d10v5 models
are binned on the instance's W (at most 1010 um) and L (0.5 um to 20 um), not on W/nf. Wide
devices are split into instances of at most 1000 um.

Instance names that differ only in case
---------------------------------------

The tail fingers Mta to Mth and the tail reference Mtd gave "device already exists": SPICE names
are not case sensitive and the fourth finger was also Mtd. The references are now Mtr and Mnr.

ENC undefined above 89 MHz in the 800 ns range
----------------------------------------------

The first ENC run of the 800 ns range stopped on NaN in ngspice's total output noise above 89 MHz.
The kit's model gives NaN channel noise for a fully-on nfet_g5v0d10v5 with no drain-source
voltage: the trim switches of C2 and C5, the buffer's range switch and the control inverters'
nfets. The ENC bench now sums the per-device densities, leaves out each device whose density is
NaN and names it in the log, and checks the sum against ngspice's total over the band where the
total exists (within 2 %). A fully-on switch in series with a capacitor or on a static gate line
adds well under 1 nV/rtHz.

Switch sizes that abort at ss
-----------------------------

An nfet of W = 20 um, nf = 4, L = 0.5 um aborted the run at ss with a negative Pclm: the kit bins
on the total W, but the 5 um fingers belong to another bin. Switch sizes were changed to ones that
load at tt, ss and ff.

Sallen-Key step rose in 4.45 RC instead of 3.36 RC
--------------------------------------------------

300 um range switches at the non-inverting input put about 0.23 pF on that node and split the
double pole. R2's switch moved to the R1-R2 junction, was narrowed, and the remaining switch and
wire load is subtracted from the fixed capacitors.

Output buffer phase margin fell to 42 degrees
---------------------------------------------

Enlarging the buffer's input pair for noise made a pole from the inverting input's capacitance and
the divider near the crossover. A small capacitor across the top of the divider cancels it.

Shaper noise far above the plan's budget
----------------------------------------

The first shaper stages were sized for 20 to 30 nV/rtHz and 4 pF integrators. In the channel the
output buffer alone gave about 2500 e- and the Sallen-Key stages 1000 to 1400 e- each at 800 ns,
because the buffer's noise reaches the output through a gain of 4 and its own bandwidth only, and
the last stages are filtered by one to three poles. The second cut uses 10 pF integrators with
15 kohm resistors, quieter amplifiers (about 8 nV/rtHz), a buffer with a range-switched bandwidth
(about 2 MHz at 800 ns and 8 MHz at 200 ns) and a lower-resistance divider.

Output buffer: second-cut failures
----------------------------------

- A nulling resistor of 1 kohm, above 1/gm of the output device, let the input noise through at a
  gain near 1 up to the output pole (94 uV at the output). It is now about 1/gm (270 ohm).
- With a 2 MHz loop, the output stage's own noise reached the output unsuppressed. 45 pF is
  switched onto the output in the 800 ns range.
- The class-A output starved on rising edges (pulse nonlinearity 0.3 to 0.4 %). A 4 pF capacitor
  from the first stage to the output sink's gate makes it class AB (0.03 %).
- At ff and 70 C the class-AB capacitor pulled the filtered bias line low at power-up and the
  output sat at 0 V for 10 us. The sink's gate is now biased from the unfiltered diode node.
- Long pfet units (W = 16, L = 2) drew 0.85 uA each of impact-ionisation current at ff and 70 C
  with 2.3 V across them. They are now W = 8, L = 1.
- A 2 mm long-channel input pair loaded the fifth-pole node with up to 2.2 pF once the loop slowed
  to 2 MHz, bending the trim law. The pair is now 1 mm a side at L = 0.5 um.

Sallen-Key margin in the channel's 200 ns range
-----------------------------------------------

Once the shaper resistors were shortened so that the whole chain peaks at 200 ns at code 3, the
first Sallen-Key stage drives the second stage's 1.65 kohm input and sk_loop reads 43.6 degrees at
ff_hot, code 0 (58 degrees at tt); the stage alone with 3 kohm had at least 68. Two attempts are
recorded. Doubling the nulling resistor to 5.9 kohm gave 65 degrees there but dropped the 800 ns
range to 21 degrees. Doubling the Miller capacitor to 5.7 pF gave 55 to 72 degrees over ff_hot,
ff_cold and tt, but slowed the stage so that tt peaked at 222 ns, and shortening the resistors
again to pull it back lowers the margin. Both were reverted; the row stays open.

False start states from ngspice's transient fallback
----------------------------------------------------

In mismatch sample 2 of the channel before vrefs existed (tt, 800 ns range), dynamic and true
gmin stepping and source stepping all failed, and ngspice took the end of a transient as the
operating point: vref at 0.77 V and out 278 mV below it, with exit status 0. A full set of
nodesets (vref, in, the CSA output, out and vgf) did not rescue that sample, while smaller sets
did, so nodesets only bias the solver. In the channel with vrefs but before the reference
follower, all 30 samples converged in the 800 ns range, but in the 200 ns range samples 2 and 10
(sample 2 alone without nodesets) fell back to vref near 0.85 V, vgf at -0.17 V and out 440 mV
to 480 mV below vref. Powered up from
zero, sample 2 settled to a normal 6.1 mV, so the state belonged to the solver. Every deck now
checks its start state and quits with status 1 outside the windows, and the command benches
refuse a log that shows failed source stepping or the transient fallback. In the present channel
(reference follower, two pole-zero copies, drawn core) every sample converges in both ranges.

Start-state check that passed on an error
-----------------------------------------

The first start-state check passed a deck in which its own expressions failed. In ngspice's
control language ``<`` and ``>`` inside ``let`` redirect to a file, and an ``if`` whose condition
cannot be evaluated takes the ``else`` branch silently. The check now uses ``lt`` and ``gt``, sets
its result to failed before each test, and quits unless the combined test evaluates true.

Power-up that started from the nodesets
---------------------------------------

The first power-up run used ``tran ... uic`` and started with vref, in, out and vgf already at
their idle levels, because ngspice loads nodesets as initial conditions under ``uic``. The
transient now solves its own start with every source at zero at t = 0.

Drawn core: every pair device on a floating well
------------------------------------------------

The first extraction of the drawn core found each pair device on a well of its own and no
n-well in the top cell. The kit's guard-ring procedure fills the inside of a ring with the
ring's substrate type, so the outer substrate ring painted p-well over the whole core and
replaced every n-well drawn before it. The substrate rings are now drawn first and their p-well
fill is erased.

Drawn core: wide gate bars too close to the source and drain strips
-------------------------------------------------------------------

One 3.6 um metal1 bar per channel joined the gate contacts of the rows above and below, and
both Magic and KLayout gave 1632 spacing errors: metal1 wider than 3 um needs 0.28 um, and the
generator's source and drain strips end 0.205 um from the gate contacts. Each channel now has two
1 um bars, joined through the metal2 pad of the gate via stack.

Drawn core: tap ring corners and the pair's well tie
----------------------------------------------------

Metal on all four sides of the kit's guard ring put the corner mcon arrays 0.19 um apart and
left slivers of metal1 under 0.14 um. The side metal now covers 96 % of each side. That opened
the pair's well: its ring had reached tail only through the end dummies' metal1 crossing the
ring's bottom side, and LVS found the well as a net of its own. The end dummies now strap to the
ring's sides.

Loop bench on the drawn core: leaves not supplied
-------------------------------------------------

The core's own configuration lists only csa_core, and every run of the loop bench first stopped
on "unknown subckt" for bias. signoff supplies only the cells that a configuration lists and pastes
a deck's includes in as they are, and an xschem leaf netlist keeps its subcircuit line commented
out. Listing the other leaves with an empty layout ran the bench, but then the row counted as met
on the schematic only and the spec check failed. The build now also writes each leaf as a
subcircuit (build/subckt), which the bench includes, so only the drawn core comes from the
configuration and the row is judged on its extraction.

A hit moved the shared Mf gate pin
----------------------------------

The first run of the two-channel xtalk bench at tt, with Mf and its four copies on the vgf pin
itself, read 0.28 % cross-talk (the neighbour's output moved by 0.81 mV against a 289.6 mV peak at
400 fC, schematic). The five gates sit over channels in wells on the CSA output, so the CSA step
pushes about 0.35 pC into the gate line. On the shared pin that charge met only the replicas' high
impedance: the pin rose by 17 mV and fell back through the replicas into vref, and both channels'
Mf moved with it. The gates now sit on a line of their own per channel (vgf_hold), fed from the pin
through 800 kohm and held by 50 pF to vssa. No DC current flows in the resistor, so the gates keep
the replica's voltage. At 400 fC the hit channel's line moves by 6.7 mV, the pin by 0.18 mV and the
neighbour's line by 7 uV (xtalk bench at tt, schematic). A variant of the bench with a separate
vrefs source per channel reads 0.0045 %. The
firmer gate also changed the channel at tt: nonlinearity at 800 ns went from 0.45 % to 0.22 % and
the residual from 0.03 % to 0.16 % (0.17 % to 0.34 % at ss_hot).

Cross-talk through the shared vrefs
-----------------------------------

With the gate line held, the xtalk bench still reads 0.13 % to 0.16 % (schematic, tt, ss_cold,
ss_hot, ff_hot). The output buffer's divider returns the output pulse's charge into vrefs: about
24 pC at 400 fC (0.21 V us over 8.7 kohm), which lifts the 100 nF bypass by 236 uV and leaves it
there for the 100 us of the reference's 1 kohm. The neighbour's buffer, whose divider also sits on
vrefs, first answers with about -3 times that step, while its own shaper lags, and then follows it
at about +0.8. The cross-talk falls with the return charge or with the reference's impedance: the
shaper's returns need a path that does not end on the shared pin (a per-channel follower of vrefs
for Rd and the divider, or a higher-resistance divider). Not fixed yet.

Two channels found no operating point at ff_cold
------------------------------------------------

At ff_cold the xtalk bench's first run failed gmin and source stepping and started from ngspice's
transient fallback, with vref at 0.92 V and the output at 0.38 V. The bench first read this as a
truncated pulse. The reader now refuses two runs whose outputs differ before the charge. Nodesets
on both channels' references, inputs, CSA outputs, outputs and gate lines did not help, and more
gmin and source steps were stopped after several minutes. One channel alone converges at ff_cold.
Not fixed yet.

CSA too slow for the 200 ns range
---------------------------------

At 270 pF the CSA output took 125 ns from 10 % to 90 % of its peak in the 200 ns range (scratch
rise deck at tt, first channel), so the 200 ns shaper had been cut below the CSA's own rise, the
gain fell to 0.36 mV/fC and enc_200ns read 7024 e- at ff_hot. The rise is set by the loop at
270 pF, gm Cf / (Ctot CL), while the phase margin at 0 pF is set by gm Cf / (Cin CL) against the
folding and mirror poles, so with the first sizes the rise could only be bought with margin:
fewer pole-zero copies and less Cc alone gave 67 ns at 57.5 degrees. The margin was short because
of the load mirror. Its 1.6 mm degenerated devices put about 8 pF on o2 behind an effective
1.25 mS, a mirror pole near 25 MHz. Quartering them (W = 200 um) moved the 0 pF margin from 62 to
69 degrees at tt for 1.3 % more ENC at 800 ns, since the 730 ohm degeneration still sets their
noise. That margin paid for Cc 4 pF to 2 pF and Cd 4 Cf to 2 Cf (two copies of Mf): the rise is
now 79 ns at 200 ns and 68 ns at 800 ns (enc200 and enc800 logs, tt, extracted core), and the
0 pF margin 60.7 degrees at tt. The 20 ns aim is out of reach with this core: the rise is about
(Ctot / Cin) (CL at 270 pF / CL at 0 pF) / w0, where Ctot / Cin is about 14 and w0, the 0 pF
crossover, cannot pass about 50 MHz with 55 degrees against the folding and mirror poles. A
bigger pair (more Cin) or more current are the levers left.

A first try removed the mirror's degeneration instead (10 times shorter Rp). The margin rose to
73 degrees, but the mirror's noise went up sevenfold and enc800 rose from 2737 e- to 2946 e-
at tt, so it was dropped.

Noise after the CSA
-------------------

With the CR node at the CSA's own gain, the Sallen-Key stages and the buffer carried about a
third of the output noise power at 200 ns. The CR stage's follower became a gain-of-2 stage and
the buffer's gain 2 instead of 4, so the overall gain stayed 0.70 mV/fC and the later stages
counted half; enc200 at tt fell from 5715 e- to 5186 e- (schematic, before the shaper resistors
were retuned).

On the extracted core that was not enough: enc_200ns read 6103 e- at ff_hot (sign-off run with
the drawn core). The extraction puts 49 fF between in and fb, which lowers the gain by 5 %, and
1.6 pF more on in, and the reference follower adds its own noise; ff at code 7 also peaks at
193 ns only, so the range runs a little fast there. The gain stage now has a gain of 2.5 (3.6 k
over 2.4 k), with the buffer left at 2, so the conversion gain rose to 0.86 mV/fC at tt and the
later stages count 0.4. The 400 fC pulse still ends below vref + 0.45 V, and enc200 at ff_hot
read 5883 e- in a single run of the bench (extracted core).

Sallen-Key margin: third attempt
--------------------------------

A range-switched nulling resistor met sk_pm. RZ is 4.9 kohm for the 200 ns range, and a pfet
switch on sel800_b puts a second 4.9 kohm in parallel at 800 ns (2.6 kohm with the switch), where
the lighter load needs a lower zero. The worst margin is now 58.9 degrees (ss_cold, 200 ns,
code 7) over the five corners (sign-off run on the schematic).

Trim span at the fast corners
-----------------------------

Once the 200 ns range ran at its proper time constants, ff at code 7 peaked at 190 ns at 27 C
and ss at code 0 at 200 ns, and the range drifts by -5 % to +8 % from 27 C to -20 C and 70 C
(trim bench). The range banks were centred between those two ends, so tpeak_200ns read
180.9 ns at ff_cold and 217.2 ns at ss_hot (schematic), under 1 % of margin. With the drawn core
and the gain of 2.5 the 200 ns range slowed, ss_hot read 221.7 ns, and recentring left 0.4 % at
ss_hot and 1 % at ff_cold. The trim reaches less than the process spread at 200 ns because it
scales only the integrator capacitors, not the CR stage, the CSA's rise or the amplifiers'
bandwidths: at code 3, ff peaks at 170 ns and ss at 242 ns (27 C), a ratio of 1.42, while code 7
over code 0 gave about 1.3. The law is now 0.72 + 0.1 code (was 0.77 + 0.083 code), which keeps
code 3 where it was: ff_cold reads 187.1 ns and ss_hot 214.0 ns (single trim runs, extracted
core).

Model peak 3.4 % low at tt, first fit
-------------------------------------

The first model bench at tt put the model's 100 fC peak 3.4 % under the transistors' at 800 ns
and 5.5 % under at 200 ns, while its ENC agreed within 4 %. A linear response built from the
transistors' own AC data gave a peak 2.0 % under the transient at 800 ns, so most of the gap was
the block fits: each frequency was weighed by the channel's transimpedance there, but a block's
relative error moves the peak in proportion to that transimpedance times the frequency on a
logarithmic sweep, and the fits were loose at 1 MHz to 3 MHz, where the 200 ns pulse has its
weight. The fits now weigh by |H| f (and the noise fit by S f), and the model's peak is 1.7 %
under at both peaking times at tt; over the five corners it is 1.0 % to 2.5 % under at 800 ns
(model bench, extracted core). What remains is the channel's curvature, which the linear model
does not carry: at 800 ns the CSA output's peak per fC falls 0.9 % from 10 fC to 100 fC and the
CR stage's rises 1.4 % (the feedback MOS resistor and its copies).

Model ENC at 0 pF half the transistors'
---------------------------------------

With its noise fitted to the transistors' output noise at 270 pF alone, the model gave 922 e- at
0 pF and 200 ns against 1780 e- on the transistors, and 2873 e- against 3203 e- at 135 pF
(encslope bench, tt). At 270 pF the series noise dominates so much that the fit could not tell
the sources that do not grow with the input capacitance. The noise is now fitted to the output
noise at 0 pF and 270 pF together, and 135 pF is the point that checks it.

Rate-scan records with repeated time points
-------------------------------------------

The first rate scan stopped with "time is not strictly increasing": at the corners of the train's
current source ngspice takes steps shorter than the ten digits that wrdata printed of a 0.02 s
time. The record decks print fifteen digits.

Pulse height at low detector leakage
------------------------------------

The leakage sweep of the datasheet (leakage bench, tt, 800 ns, code 3, extracted core) found the
400 fC peak 6.1 % lower with no leakage than with the bench detector's 100 nA, and more than 2 %
lower below 45 nA, with the peaking time unchanged. The CSA's own step is larger there (275 mV
against 265 mV), so the loss comes after the CSA, most likely from the pole-zero copies, which
carry the leakage into Rd at a drain voltage of their own and so track Mf only at one current.
Not mended yet. Datasheet curves (Leakage tolerance) gives the range over which the peak holds
within 2 %, 45 nA to 849 nA.

Model DC transimpedance and tail above the transistors'
-------------------------------------------------------

The rate scan gave a baseline shift of 9.2 mV for 100 fC events at a nominal 100 kHz and 800 ns,
where the transistors' DC transimpedance predicts 7.7 mV. The 200 events of the record arrive at
116.2 kHz, and the model's DC transimpedance was 789 kohm against the transistors' 768 kohm (a
10 nA step at the input, tt). The model's tail 3 us after the peak was 0.93 % of the peak against
the transistors' 0.57 %. The block fits weigh each frequency by |H| f and leave every block's DC
gain loose (the buffer's first-order fit reads 2.03 at DC where the transistors give 2.00, and the
CSA 1.6 % high). The transistors' own small-signal response at 270 pF leaves a tail of 0.81 %, so
most of the rest is the 100 fC pulse itself, most likely Mf and its copies driven beyond their
small-signal range. The fit now moves Rf and the pole-zero zero (with k_cr, so that the CR stage
keeps its gain above the zero) until the model's DC transimpedance and 100 fC tail are the
transistors'. At tt this takes Rf 12 % down at 800 ns and 22 % down at 200 ns, so the model's Rf
is an effective value over the pulse rather than the CSA's small-signal one. Over the five
corners the model's DC transimpedance and tail now lie within 0.001 % of the transistors', and its
100 fC peak 0.7 % (ss_cold) to 2.1 % (ff_hot) under theirs at 800 ns (model bench, extracted
core). The rate scan now prints the realised rate of each record and Campbell's shift beside its
own.

Gain against the detector's leakage: pole-zero on the drawn Cf
--------------------------------------------------------------

The 100 fC peak at 800 ns moved by -8.4 % at 10 nA and +4.1 % at 300 nA against its value at
the bench's 100 nA (tt, code 3). The pole-zero bench (``pzmatch`` in benches/datasheet.toml,
outside CI) compares the CR network's admittance into vd, with the copies at their own operating
point, with twice the CSA's effective feedback admittance from 50 kHz to 1 MHz. At tt and
200 kHz the feedback read 1.28 pF at 100 nA against 0.97 pF for half the CR network. Of the
0.31 pF, 0.15 pF is Ctot/A: the CSA's gain, -v(csa)/v(in), is about 2100 up to a pole near
320 kHz (1740 at -30 degrees at 200 kHz), because the NMOS folding cascode with its short
channel and the fold node's 3.7 kohm hold the output resistance near 90 kohm, so the 83 dB
loop gain at 10 Hz does not carry into the shaping band. Another 0.12 pF appears in the closed
loop at 0 pF too, and 0.04 pF is the drawn core's wiring between in and fb. Mf's own
capacitance moved the feedback from 1.37 pF at 10 nA to 1.27 pF at 300 nA, and each copy's
followed it.

- First attempt: 0.71 pF of MIM (Cdt) across Cd, which made the two admittances equal at
  200 kHz from 10 nA to 300 nA. The peak then moved -3.5 % at 10 nA and -0.6 % at 300 nA at tt,
  -5.4 % and +1.8 % at ff_hot, +0.4 % and -1.1 % at ss_cold (leakshift). At 10 nA Mf idled
  21 mV across, in its linear region, where its current grows with its drain voltage; the
  copies' drains follow vd, so during a pulse Mf discharged the CSA faster than the copies'
  zero cancelled, and its capacitance still moved with the leakage.
- Second attempt: the vgf replica made 875 times Mf's W/L (it was 32 times), so that Mf idles
  in weak-inversion saturation from 10 nA (152 mV across at 10 nA, 290 mV at 100 nA, tt); the
  feedback's effective capacitance is then flat within 1.4 % from 10 nA to 300 nA. With Cdt at
  0.71 pF the peak moved -1.4 % at 10 nA and +0.2 % at 300 nA at tt, but the 800 ns gain rose by
  19 %, since the larger Cd lengthens the CR time constant. Rd cut to 59 kohm to bring the gain
  back read -2.3 % at 10 nA: the copies' conductance then sets less of the CR pole, and it was
  the leakage dependence of that pole that partly made up for the CSA's. Rd went back to 81 kohm
  in the 800 ns range; in the 200 ns range Rdx was shortened so that Rd with Rdx (7.9 kohm) keeps
  the CR time constant, the peaking time and the gain there as they were.
- Third attempt: Cdt over the corners. Cd is all MIM while a fifth of the feedback's effective
  capacitance is not (Ctot/A and wiring), and the CSA's gain at 200 kHz is 16 % lower at ff_hot
  than at tt, so a Cdt that matches at tt leaves the zero 6 % to 9 % fast at ff_hot and slow at
  ss_cold. With 0.73 pF the worst corner was ff_hot (-3.6 % at 10 nA); with 0.95 pF it was
  ss_cold (+3.2 % at 10 nA, -2.8 % at 300 nA) while ff_hot read -2.0 %. Cdt is now 0.875 pF,
  which balances the two: 2.51 % at ff_hot (-2.5 % at 10 nA), 2.50 % at ss_cold (+2.5 % at
  10 nA), 1.35 % at ss_hot, 0.87 % at tt and 0.46 % at ff_cold (leakshift at each corner on this
  channel before the supply-rejection changes). With the mirrored shaper amplifiers, the
  switched Cdg and the load mirror's cancellation branch the sign-off run reads 2.78 % at ss_cold,
  2.75 % at ff_hot, 1.52 % at ss_hot, 0.98 % at tt and 0.45 % at ff_cold.
  The row is met at tt and missed at the extremes; it stays in the pending list with its best
  figure. The lever left is the CSA's gain in the shaping band (a folding cascode that holds the
  fold node, which the drawn core does not have), which would shrink Ctot/A and its spread.

Folding cascode M4 out of saturation at ss and -20 C
----------------------------------------------------

The margins bench, which finds each saturated device by its terminal nets in the simulated
netlist, read -65 mV for M4 (o2 side) at ss_cold, as the review had measured: o2 sat 72 mV above
f2, the load mirror's 730 ohm of degeneration taking 0.48 V and its devices 1.52 V of gate
voltage at 3.0 V. The fold node cannot move down, because the bleeding sinks keep only 59 mV
there. The degeneration is now 480 ohm (0.26 V), which lifts o2 and the mirror's sources by
about 0.13 V at every corner: the least margin is then 98 mV at ss_cold (the sinks) and 73 mV at
ff_hot (the sinks). The mirror's noise rises by about half, and it is not among the largest
contributors of enc200 at ff_hot (enc200 log).

Supply ripple at the output
---------------------------

The first run of the psrr bench (tt, code 3, extracted core, schematic leaves) found vdda reaching
the output at -5.9 dB at 0.63 MHz in the 800 ns range and at -1.3 dB at 3.2 MHz in the 200 ns
range: 1 mV of ripple read as 0.60 fC and 1.66 fC. Rippling one block's supply at a time in a copy
of that netlist gave, at the output in the 800 ns and 200 ns ranges: the CSA's tail group -4.3 dB
and -7.4 dB, the output buffer -7.6 dB and -7.2 dB, the reference follower -20.8 dB and -11.0 dB,
the gain stage -17.9 dB and -8.8 dB, the Sallen-Key stages -20.7 dB and -8.2 dB at worst, the
control block -28.6 dB and -32.0 dB, the bias -34.8 dB and -51.5 dB and the CSA core's cascodes
-49 dB. The notes below treat the tail, the buffer and the follower. After them the channel reads
11.5 dB at 0.47 MHz (800 ns, 0.31 fC per mV) and 4.3 dB at 3.0 MHz (200 ns, 1.15 fC per mV) at
tt, 2.6 dB to 11.8 dB over the five corners (psrr bench): the shaper OTA of the gain stage and
the Sallen-Key stages still passes the supply at -8 dB to -25 dB, and the rest of csa_load (sinks
and load mirror) at -20.2 dB and -18.3 dB.

CSA tail source
---------------

The tail's gate line vbtf was held to vdda by Cft (20 pF) against the gate-drain overlap of the
4 mm tail devices to the tail node, about 1.7 pF, so above the 16 kHz filter corner it followed
vdda only within 3.7 %. With 35 mS of tail transconductance and 0.37 mS of output conductance
that moved the tail current by about 1.5 mA/V and the tail node by 30 mV/V, and the moving tail
puts charge on the input through the input-side pair's gate capacitance. Three attempts, each in
a netlist copy with only the tail group rippled (tt, 800 ns):

1. A cascode (4 x 500 um, L = 0.5 um, in the tail's vdda well) with its gate from a diode and a
   resistor on a new 10 uA branch, tail devices unchanged: the tail moved 2.0 mV/V below 10 MHz
   and 4.2 mV/V at 30 MHz, but at ss_cold the tail node sits at 2.51 V and the two devices had
   0.49 V between them: the cascode was 30 mV inside triode.
2. Tail devices twice as wide (8 mm) and the cascode 4 mm at L = 0.5 um for headroom: the tail
   moved 2.3 mV/V to 2.9 mV/V. The cascode's intrinsic gain of 25 let its source move 4 % with
   vdda, and the wider tail's output conductance (2 mS at 90 mV past Vdsat) turned that into
   current.
3. The cascode at L = 1 um (6 x 1 mm, in the tail's vdda well, whose body effect offsets the pull
   of its drain on its source), its gate and the reference's cascode replica (Mqt) fed from the
   tail reference's own current through a 17 kohm level shift, so that Mtr sees the tail devices'
   drain voltage and no new bias branch is needed; Cft and the cascode gates' Cqf 40 pF to vdda,
   Rft's body and the gate line over the vdda well. With only the tail group rippled the tail
   moves 0.7 mV/V at 10 kHz, 1.7 mV/V at 0.65 MHz, 1.8 mV/V at 1.9 MHz, 2.4 mV/V at 5.3 MHz,
   5.1 mV/V at 15 MHz and 9.9 mV/V at 30 MHz (tt). The tail group reaches the output at
   -29.1 dB (800 ns) and -30.7 dB (200 ns) at tt, -25.5 dB to -33.7 dB over ss_cold, ss_hot and
   ff_hot, and the CSA output at -21.8 dB, at 30 MHz.

The third attempt is the design, and its best figures are those above: the aim of 2.5 mV/V holds
to about 5 MHz only. Above it the cascodes' overlap to their held gate line and their drain
junctions to the well take over; the shaper filters that band from the output, but the CSA output
sees it. Every tail device keeps at least 63 mV past Vdsat over the five corners, both ranges
and 100 nA and 300 nA of leakage (tail devices 64 mV at ff_hot, cascodes 65 mV at ss_cold,
one-off operating points).

The reference now sees the tail's drain voltage, so the tail current no longer rises with vdda.
Against the old design it is 8 % higher at ss_cold (455 uA a device against 420 uA) and 2.5 %
lower at ff_hot (448 uA against 460 uA). The folded branches, which carry the sinks' current less
half the pair's, fell from 297 uA to 230 uA at ss_cold, and csa_pm fell from 61.4 to 56.2 degrees
there (csa_loop, 0 pF, 800 ns). With a 7 % lighter tail it read 62.7 degrees, but then
enc_200ns at ff_hot passes 6000 e- (6008 e- with a 2 % lighter tail). The reference ratio of 1/188
holds both rows, at 5950 e- (enc200, ff_hot) and 56.2 degrees. Sinks set from a replica of the
tail current would give both rows their old margins.

Output buffer
-------------

Cab (4 pF) coupled the first stage's output x1 to the gate of the output source M6 for class AB.
Above the 40 kHz corner of the triode pfets that bias that gate, the gate followed x1, which sits
on vssa, so M6's 1.7 mS turned every millivolt on vdda into output current, against the 3.3 mS of
M5 behind the Miller capacitor: -7.6 dB at 5.9 MHz (800 ns) and -7.2 dB at 21 MHz (200 ns). Cab
now holds the M6 gate to vdda, so M6 is a plain current source, and the buffer's own path is
-37.2 dB and -38.2 dB at tt, -35.7 dB at worst (ff_hot). Without the class-AB transconductance
buf_pm fell to 54.9 degrees at ff_hot; M6 now carries 250 uA instead of 200 uA (M5 4.1 mS), which
gives 59.0 degrees at ff_hot and 60.3 at tt (buf_loop). The class-A output costs about 28 e- of
enc200 at ff_hot (5924 e- against 5895 e- with the old buffer, the rest unchanged) and moves
inl_800ns at ff_hot from 0.60 % to 0.71 % (inl800).

Reference follower
------------------

The follower drove vrefs_int with a pfet source whose Miller capacitor ties its gate to its drain
above the loop's bandwidth, and its mirror load sat on vdda, so vrefs_int followed vdda at -5.3 dB
and the output at -20.8 dB (800 ns) and -11.0 dB at 15 MHz (200 ns). It is now a pfet pair on a
vdda source with an nfet mirror, an nfet output stage with the Miller capacitor and a 150 uA pfet
source whose gate line is held to vdda by 5 pF (one more 10 uA branch inside the cell). Its own
path is -59.7 dB and -49.7 dB at tt, -37.2 dB at worst (ff_hot, 200 ns), and enc200 at ff_hot
read 5934 e- with the old follower and 5924 e- with the new one, the rest unchanged.

With a 40 uA tail the flipped follower left one operating point without a solution: the trim
bench's run at ss_cold, 200 ns, code 0 and -20 C failed gmin and source stepping, ngspice took the
end of its transient fallback, and the start-state check stopped the run on vref at 0.52 V. The
same deck converges with the old follower, with the pair's body on vdda, or with a 60 uA tail.
The tail is now 60 uA (66 uW more): trim then converges at ss_cold (751.7 ns and 186.8 ns),
ref_pm reads 84.5 degrees at tt and 75.7 at ff_hot (ref_loop), enc200 at ff_hot 5927 e-, and
power at tt 19.73 mW.

Ripple on vssa and on the references
------------------------------------

The vssa pin is gained, not rejected: 12 dB to 13 dB at the output at every corner (psrr bench).
Rippling one block's vssa at a time (tt, 800 ns and 200 ns) puts csa_load first (+6.9 dB and
+3.1 dB), then the output buffer (+5.9 dB and +5.8 dB), the second Sallen-Key stage
(+4.0 dB and +4.5 dB), the first (+1.1 dB and +2.0 dB), the CSA core (-6.5 dB) and the gain stage
(-5.8 dB); the held Mf gate line's 50 pF reaches -19.4 dB. The vref pin reaches the output at
+50 dB at 0.5 MHz (800 ns) and +46 dB at 2.5 MHz (200 ns), and vrefs at +8.4 dB. Not fixed here.

Supply ripple through the shaper amplifiers
-------------------------------------------

An AC source on the bench's supply reached the output at -9.0 dB at 1 MHz in the 800 ns range
and at -1.5 dB at 3 MHz in the 200 ns range (tt, code 3, extracted core, the sampling clock held
at its DC levels). With the vdda pin of one block at a time fed from the ripple source and every
other block on a quiet supply, the gain stage passed -8.8 dB at 3.7 MHz and the second
Sallen-Key stage -8.2 dB at 7.5 MHz in the 200 ns range, and -6.9 dB and -6.2 dB at ff_hot
(scratch split deck, not in the repository). The shaper amplifier had an NMOS pair, a PMOS mirror on vdda and a
PMOS common-source output from vdda with its Miller capacitor to the output. Above the dominant
pole the capacitor ties the output device's gate to its drain, so the output follows vdda and
only the loop gain rejects it.

The amplifier is now its mirror image: a PMOS pair on a PMOS tail, an NMOS mirror and an NMOS
common-source output, so the Miller capacitor holds the output to vssa, and vdda enters only
through the tail and the output's PMOS source. Three cuts were measured with the split deck, with
the range and trim switches' wells moved to the quiet supply so that only the amplifier counts:

- Tail and output source on one 5 uA diode with 1 pF to vdda: the gain stage still passed
  -28.7 dB at 4.2 MHz and the second Sallen-Key stage -34.1 dB at 6.6 MHz (tt, 200 ns). The
  diode's gate line lags vdda by -28 dB at 5 MHz, and the output source's gm carries the lag into
  the output, which the loop must then cancel.
- The output source on its own diode at 0.5 V of overdrive (a third of the gm): -36.1 dB and
  -45.1 dB. The rest is mostly the tail: its current ripple moves the tail node, which reaches
  the high-impedance CR node through the pair's gate capacitance (a pair of a quarter the width
  gave 7 dB less in the 800 ns range).
- 9.8 pF from the tail's gate line to vdda: the gain stage -41.8 dB at 3.7 MHz at tt and -38.2 dB
  at 4.7 MHz at ff_hot, the Sallen-Key stages -47.4 dB or less at every corner.

The third cut is kept. A tail cascode in the gain stage alone gained 15 dB at 100 kHz but only
2 dB to 3 dB at the worst frequencies and needs headroom that the Sallen-Key inputs do not have
at 400 fC, so it was dropped. With the switches' wells back on the block's pin, the range and
trim switches (pfets whose drains sit in n-wells on vdda) set each block's figure in the 800 ns
range: -42 dB through the gain stage's Rdx switch and -33.5 dB through the second Sallen-Key
stage's range switches at tt with the amplifier itself on the quiet supply.

The new amplifier also changes the loops. sk_loop reads 67.4 degrees worst, in the first
Sallen-Key loop (ff_hot, 200 ns, code 0), and 72.6 degrees in the gain stage's loop, against
59.6 degrees before. Their DC loop gain fell from about 60 dB to 49 dB to 53 dB in the gain stage
and from 86 dB to 70 dB to 75 dB in the Sallen-Key stages (sk_loop, five corners, extracted
core). The nulling switch is now an nfet on sel800, because the compensation node idles near
0.8 V. With the switch on the wrong phase, sk_loop reads 48.5 degrees at ff_hot (200 ns, code 0),
49.2 degrees at ss_cold and 53.4 degrees at tt (scratch run of the bench on the same netlist).

Gain stage starved at 400 fC with a class-A source
--------------------------------------------------

With the mirrored amplifier, inl800 read 4.2 % at tt and 4.0 % at ff_hot (extracted core): the
400 fC peak came out at 347 mV at tt, against 382 mV once the stage was mended. A positive pulse
needs the gain stage to source current into its divider (6 kohm to vrefs_int) and into the first
Sallen-Key stage's input, and the NMOS output device's current fell to 0.04 uA at ff_hot in the
800 ns range (scratch 400 fC transient), where the old PMOS common-source output could source at
will. The Sallen-Key stages kept at least 22 uA of their 60 uA. The gain stage's output source
is now 90 uA (M6, 48/2). inl800 reads 0.11 % at tt and 0.41 % at ff_hot, and inl200 0.75 % at
tt and 0.65 % at ss_hot (inl benches, extracted core), against 0.43 % worst for inl200 before.
The stage's supply contribution moved from -38.2 dB to -37.6 dB at ff_hot (scratch split deck).
The bias diodes add 10 uA a stage and the larger source 30 uA, and the supply power at tt is
19.65 mW against 19.44 mW (power bench, extracted core).

Residual under mismatch at ss_hot
---------------------------------

Over 10 mismatch samples at ss_hot the residual 3 us after a 400 fC peak reads 0.45 % to 1.12 %,
with sample 4 above the specification's 1 % (residual bench, extracted core, mirrored shaper
amplifier). The same bench with the earlier amplifier put two of its first six samples above
it, 1.20 % and 1.28 % (scratch run of the bench with the same seeds, whose draws fall on other
devices), so the excess is not the amplifier's. The nominal residual there is 0.59 %. Not mended
yet.

800 ns gain above the specification's range at ff_cold
------------------------------------------------------

With the pole-zero trim and the mirrored shaper amplifier together, the 100 fC pulse at ff_cold
and code 3 read 1.31 mV/fC (pulse bench), above the 1.2 mV/fC of the function row. The trim
lengthens the CR time constant, and the PMOS pair of the gain stage no longer puts the NMOS
pair's gate capacitance on vd, which had made a divider with Cd. A switched capacitor from vd to
vssa (Cdg, 0.7 pF, on in the 800 ns range only, its switch at the grounded plate) brought it to
1.22 mV/fC, since it also lengthens the CR pole. Cdg is now 1.2 pF with Rd shortened to 71 kohm,
so that the CR pole stays where it was and the divider alone sets the gain: 1.07 mV/fC at ff_cold
and 0.86 mV/fC at ss_hot. In the 200 ns range Rdx keeps Rd with Rdx at 7.9 kohm and Cdg is off,
so that range is unchanged.

Load mirror and the folding cascode M4
--------------------------------------

Rippling only the vdda pins of the load mirror and of the vbpc line (Mp1, Mp2, Rp1, Rp2, Ccp, Rcp,
Mcp) in a copy of the psrr netlist (tt, 200 ns, extracted core) gave -18.5 dB at the output and
-18.6 dB at the CSA output. The mirror's gate o2 follows vdda (0.997) as it must, but o2 is the
drain of the folding cascode M4, whose intrinsic gain is only 24 (L = 0.5 um, 0.27 mA a half). Its
current then moves by the fold node f2's admittance over that gain, and the mirror copies the change
into the CSA output, where M3's drain stays put: 7 uA/V below 1 MHz (f2's resistance) rising to 43
uA/V at 10 MHz (f2's capacitance, some 10 pF by estimate). Neither the bias lines' filters (Ccp
alone -30 dB, the vbpc reference -72 dB), nor the capacitance on o2 (Cw_o2 moved to vdda: 0.4 dB)
made it. Cx (0.74 pF) and Rx (130 kohm) from vdda to f2 are a copy of f2's admittance to ground
scaled by 1/24, and push the opposite current into M4's source. Rx's 18 uA comes out of the mirror's
two sides, since the sinks set the total, and the pair holds it as an offset of about 0.7 mV. In the
netlist copy the path fell to -41.0 dB at the output and -33.3 dB at the CSA output at tt (-40.9 dB
and -33.1 dB at ff_hot with 120 kohm).

On the channel (psrr bench, extracted core, schematic leaves), before and after:

====== ======= =============== =============== ================ ================
corner range   psrr_db before  psrr_db after   psrr_csa before  psrr_csa after
====== ======= =============== =============== ================ ================
tt     200 ns  4.47            5.55            15.59            19.33
tt     800 ns  11.86           15.06           15.45            19.10
ff_hot 200 ns  2.76            3.45            15.27            19.16
ff_hot 800 ns  10.80           13.41           15.20            18.93
====== ======= =============== =============== ================ ================

At ss_cold the bench reads 7.40 dB (200 ns) and 16.33 dB (800 ns) after the change, psrr_csa 17.2 dB
and 17.1 dB, and the mirror's path alone -38.8 dB at the output and -34.3 dB at the CSA output
(netlist copy, 200 ns); no figure before the change was taken there. The shaper OTA still sets the
row; the CSA output is now limited by the rest of the channel, the tail group's path near 30 MHz
first. csa_pm at ss_cold reads 58.2 degrees against 58.8 before (csa_loop, 0 pF, 800 ns), enc_200ns
at ff_hot 5787 e- (enc200), power at tt 19.73 mW (power). The saturation margins move up by 1 mV to
10 mV on the sinks and the mirror (bleeding sink Mn1 67 to 69 mV at ff_hot); the least of the
channel stays the tail group, 64.2 mV at ff_hot and 65.8 mV at ss_cold. These margins come from a
working copy of the margins bench whose tail and reference-follower entries name the present
devices: the committed bench still looks for the tail source between tail and vdda and for an nfet
pair in the reference follower, and stops.

A 400 fC pulse fits less leakage with Mf in saturation
------------------------------------------------------

The leakfit bench (the largest leakage at which a 400 fC pulse keeps its peak within 2 % of its
value at 100 nA, 800 ns, code 3) reads 383 nA at tt, 277 nA at ss_cold, 370 nA at ss_hot, 228 nA at
ff_cold and 547 nA at ff_hot on the repaired channel (clean-clone CI run), against 849 nA at tt
before the pole-zero repair (leakage sweep of the datasheet). The 400 fC peak falls gradually
with the leakage (3.5 % at 300 nA at ff_cold) while the 100 fC peak moves 0.5 % there, and the
output idles 156 mV above vref, far below its swing limit, so it is not the output's range. The
likely cause is the large pulse itself: with Mf in weak-inversion saturation its current grows
steeply with the CSA output, and the copies' drains follow vd, so at 400 fC the copies' zero no
longer tracks Mf's discharge; the higher the leakage, the shorter the CSA's time constant and the
more of that mismatch reaches the peak. Not traced further and not mended; the figure is printed
by a stretch row of at least 300 nA, which misses at ss_cold and ff_cold.

200 ns peaking time under its limit at ff_cold
----------------------------------------------

The benches counted every peaking time from the start of the fixture's 20 ns charge, 10 ns before
its centroid, so each figure read 10 ns long (5 % at 200 ns) and the trim search aimed its codes
at that figure. Counted from the centroid, the trim bench read 176.7 ns at ff_cold, under the
180 ns limit (extracted core): ff on its top code 7 peaked at 187.2 ns at 27 C and 3.6 V, and
-20 C took 5.6 % off. The cause was the trim's reach. At 27 C and 200 ns the eight codes spanned
158.3 ns to 228.4 ns at tt, about 86 ns plus 100 ns per unit of the capacitor law, so some 43 %
of the peaking time did not scale with the code: the CR stage, the CSA's rise at 270 pF, the
gain stage, the buffer (about 13 ns of the peaking time, from the AC responses between the
blocks) and each Sallen-Key amplifier's bandwidth (about 3.6 ns of group delay a stage). ss on
code 0 and ff on code 7 both peaked near 188 ns, so the trim spanned the process spread with
nothing to spare, and from 27 C to -20 C and 70 C the range moved -7.3 % to +7.6 %, spread over
every block (at ff, code 7, to -20 C: CSA -2.5 ns, CR and gain stage -1.8 ns, each Sallen-Key
stage about -2 ns, buffer -1.4 ns, R5 C5 -0.4 ns of -10.4 ns; linear responses of scratch AC
runs).

A planning model built from the eight codes at every corner in both ranges (scratch transients)
found no wider or shifted capacitor law with more margin than a trim recentred by the range
resistors, and more amplifier bandwidth would cost power that the supply power row (19.93 mW of
20 mW at tt) does not have. The range resistors are now longer, the capacitor law and the
amplifiers as they were: R1A and R2A of both Sallen-Key stages 12.21 um (was 10.74 um) and R5a
15.42 um (was 13.59 um), 12 % more resistance at 200 ns, and R1B, R2B and R5b 58.91 um and
74.58 um (were 57.54 um and 72.85 um), 4 % more in total at 800 ns. The search now sets ss to code 0, tt to code 3 and ff to code 7 in both ranges, so both
ends of the trim are in use at the process corners. The sign-off run reads 187.8 ns (ff_cold) to
210.4 ns (ss_hot) at 200 ns and 750.4 ns (ss_cold) to 840.1 ns (ff_hot) at 800 ns. The same run
reads sk_pm 69.8 degrees (was 67.4) and enc_200ns 5669 e- at ff_hot (was 5812); leakage_gain
reads 2.93 % at ss_cold (was 2.78 %, 5 % worse) and the 400 fC leakage fit 219.5 nA at ff_cold
(was 228 nA, 4 % worse), both pending before and after.

The 200 ns trim steps read 7 ns to 15 ns although the capacitors step evenly. The fixture's
charge starts at 0.5 us, so the 200 ns peak falls near 0.7 us, on a rising edge of the 10 MHz
sampling clock, where the 1 pF hold capacitor, holding the output of 50 ns before, shares its
charge with out. The run without charge that the pulse figures subtract does not remove it,
since the charge shared follows the signal: with the clock held the steps at tt run evenly from
10.9 ns down to 9.4 ns (scratch transients). The load is the specification's, so the benches
keep it.
