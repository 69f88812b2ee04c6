Ledrion: CSA and CR-RC^5 shaper channel for APD readout
=======================================================

Ledrion is one readout channel for an avalanche photodiode (APD) on a CsI crystal of an
electromagnetic calorimeter, meant as drop-in IP for a multichannel chip on SKY130 with the
g5v0d10v5 devices at 3.3 V. A charge-sensitive amplifier (CSA) with a MOS feedback resistor is
followed by a CR differentiator with pole-zero cancellation, a gain-of-2.5 stage, two Sallen-Key
stages of a double real pole each, and an output buffer of gain 2 with the fifth pole ahead of it.
The shaper peaks 200 ns (range pin low) or 800 ns (range pin high) after the charge's centroid,
and a 3-bit code trims its capacitors. Its main figure is the equivalent noise charge (ENC) with a 270 pF
detector: 2560 e- at 800 ns and 4908 e- at 200 ns at tt (sign-off run).

Every figure in this sheet names the run that made it and says whether it comes from the
transistors (the leaves' schematics with estimated wire loads and the CSA core from its extracted
layout), or from the model (model/ledrion.va, fitted at the same corner). Where nothing is said
of the conditions they are the default ones below.

.. contents::
   :local:

Block diagram
-------------

::

              Cf 1 pF                                              range, trim[2:0]
            +--||--+                                                    |
            +-[Mf]-+ vgf_hold                                           v
   in ------| CSA  |-- vcsa --[ Cd, 2 Mf copies, Rd ]--vd--[x2.5]-[ SK1 ]--[ SK2 ]--[ R5 C5 ]--[ x2 ]-- out
   APD      |      |                          |                  |                        |     5 pF +
   270 pF   +------+                          +----- vrefs_int --+------------------------+  sampling
                                                       ^                                     switch
                                             vrefs --[x1] reference follower
   vref: the CSA's reference and the vgf replica's source    vgf: sets Mf's gate through the replica
   ibias: master bias, 10 uA                                  vdda, vssa: supply

- CSA: folded cascode with a PMOS input pair of 8 mm a side at 1.8 mA each; degenerated bleeding
  sinks take 2.35 mA of the pair's current at the folding nodes so that the folded branches run at
  0.55 mA. Feedback: 1 pF MIM and a PMOS MOS resistor Mf in its own n-well, discharging Cf with a
  time constant of 0.5 us to 1 us.
- CR stage: Cd = 2 pF (two units of Cf) with two copies of Mf across it, whose zero cancels the
  CSA's pole, and Rd to vrefs_int; then a non-inverting gain of 2.5.
- Shaper: two unity-gain Sallen-Key stages with equal resistors and capacitors (res_high_po and
  cap_mim_m3_1), the range pin switching the resistor banks and the trim code scaling every
  integrator capacitor by 0.72 + 0.1 code; R5 C5 and a gain-of-2 buffer that drives 5 pF and the
  next stage's sampling switch.
- Bias: one cell from ibias; the Mf gates sit on a line of their own in each channel, fed from the
  vgf replica through 800 kohm and held by 50 pF; a per-channel follower of vrefs takes the
  shaper's return currents.

Pins
----

Levels at the five corners from the pulse bench on the channel of the sign-off run of 2026-12-21
(``signoff sim signoff/ledrion.toml pulse`` at each corner, transistors, 800 ns and code 3, for in,
out and vgf) unless stated; "chip" is what the multichannel chip must provide.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 36

   * - Pin
     - Minimum
     - Typical (tt)
     - Maximum
     - Function and what the chip provides
   * - vdda, vssa
     - 3.0 V
     - 3.3 V, 6.04 mA
     - 3.6 V
     - Supply. 19.93 mW at tt with the bench's bias currents (power bench). Ripple on vdda reaches
       the output at -21.6 dB at tt and -18.2 dB at worst; ripple on vssa against the detector's
       and references' ground is gained by about 14 dB (see Supply and references).
   * - in
     - 1.2988 V (ff_cold)
     - 1.2989 V
     - 1.2990 V (ss_cold)
     - CSA input, to the APD cathode; electrons arrive here. It idles 0.5 mV to 0.7 mV under vref,
       the offset of the load mirror's cancellation branch (pulse bench). The detector's leakage
       flows out through Mf (0 to 1 uA, see Leakage).
   * - out
     - idle: vref + 33.9 mV (ff_hot)
     - idle: vref + 49.3 mV
     - idle: vref + 55.5 mV (ss_cold); at 800 ns and code 3 a 400 fC pulse rises 0.33 V (ss_hot) to 0.42 V (ff_cold) above it (gain times charge)
     - Shaped positive pulse. Drives 5 pF and a sampling switch (a g5v0d10v5 transmission gate
       into 1 pF in the benches).
   * - range
     - 0
     -
     - vdda
     - Low selects 200 ns, high 800 ns. Static CMOS level from the chip (1 kohm in the benches).
   * - trim2, trim1, trim0
     - 0
     - code 3
     - vdda
     - Capacitor trim code; the peaking-time rows trim it for each process at 27 C and each range.
       Static CMOS levels.
   * - vref
     - 1.3 V
     - 1.3 V
     - 1.3 V
     - CSA reference and the vgf replica's source, from the chip's reference DAC with a 100 nF
       bypass (1 kohm source in the benches). Each channel draws the replica's 0.5 uA from it
       (xtalk bench, every corner). Its ripple in the shaping band reaches the output as the CSA
       input's own: +52 dB at 800 ns and +47 dB at 200 ns at tt, about 0.4 fC per uV, so the DAC
       with its bypass must hold it well under 0.1 uV there (psrr bench).
   * - vrefs
     - 1.3 V
     - 1.3 V
     - 1.3 V
     - Shaper reference, a second DAC output with its own 100 nF bypass. It drives only the gate of
       each channel's reference follower, which takes the shaper's DC return currents from the
       supply: each channel's vrefs pin carries no measurable current (xtalk bench). Its ripple
       reaches the output at +9 dB at tt (psrr bench).
   * - vgf
     - 0.317 V (ss_cold)
     - 0.464 V
     - 0.603 V (ff_hot)
     - Mf gate bias: the chip sinks 0.5 uA from the pin for each channel, and the on-chip replica
       (875 times Mf's W/L) sets the voltage, so that Mf carries the leakage in weak-inversion
       saturation (255 mV to 324 mV across it at 100 nA). The gates settle to it with a 40 us
       time constant.
   * - ibias
     - 1.057 V (ff_hot)
     - 1.105 V
     - 1.154 V (ss_cold)
     - Master bias: the chip sources 10 uA into the pin (levels from the operating point printed
       by the inl and power benches).

Conditions
----------

Default conditions: vdda 3.3 V, 27 C, tt; APD of 270 pF with 100 nA of leakage (a reverse-biased
diode, so that .noise carries its 2qI shot noise), 2 ohm and 5 nH in series; charge as a trapezoid
current with 2 ns edges and 18 ns of area; vref and vrefs at 1.3 V through 1 kohm with 100 nF;
10 uA into ibias; 0.5 uA sunk from vgf; trim code 3 unless a row trims it; output loaded by 5 pF
and the sampling switch clocked at 10 MHz. Peaking times count from the centroid of the charge,
10 ns after its start, to the output's peak, which for a charge this short is the shaper's
impulse-response peaking time.

Operating range, each the specification's: supply 3.0 V to 3.6 V; temperature -20 C to 70 C;
detector 0 pF to 300 pF (ENC against capacitance under Curves); input charge 4 fC to 400 fC. The
rows hold at the bench detector's 100 nA of leakage; at tt the 400 fC pulse keeps its height
within 2 % of its value at 100 nA from no leakage up to 377 nA (see Leakage), and the model is
fitted at 100 nA. The
sign-off corners are:

======== ======= ====== ====== ==================
Corner   Process Supply Temp   res and cap
======== ======= ====== ====== ==================
tt       tt      3.3 V  27 C   typical
ss_cold  ss      3.0 V  -20 C  high
ss_hot   ss      3.0 V  70 C   high
ff_cold  ff      3.6 V  -20 C  low
ff_hot   ff      3.6 V  70 C   low
======== ======= ====== ====== ==================

Results
-------

All figures in this section come from one run of ``signoff run signoff/ledrion.toml`` on
2026-12-21. It ended in SIGNOFF OPEN: every row of the specification is met, the rows that fail
are those of the pending list, and all three planted circuit faults were caught. Every figure is
from the transistors: the CSA core from
Magic's extraction of its drawn layout (capacitance only, parallel fingers merged, and the drawn
pair's gate resistance in the ENC benches), the other leaves from their schematics with estimated
wire loads; signoff labels each row "on the schematic" because of those leaves. The model rows
compare the model with the transistors at the same corner. Rows marked (own) are the project's own
rows beside the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 9 9 11

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Status
   * - Conversion gain, 100 fC, 800 ns (mV/fC)
     - 0.3 to 1.2
     - 0.939
     - 0.853
     - 0.836
     - 1.049
     - 1.008
     - met
   * - ENC at 270 pF, 800 ns, trimmed (e-)
     - at most 3500
     - 2560
     - 2246
     - 2768
     - 2350
     - 2907
     - met
   * - ENC at 270 pF, 200 ns, trimmed (e-)
     - at most 6000
     - 4908
     - 4238
     - 5303
     - 4501
     - 5669
     - met
   * - Peaking time, 800 ns, trimmed at 27 C (ns)
     - 720 to 880
     - 811
     - 750
     - 814
     - 774
     - 840
     - met
   * - Peaking time, 200 ns, trimmed at 27 C (ns)
     - 180 to 220
     - 204.0
     - 187.9
     - 210.4
     - 187.8
     - 209.0
     - met
   * - Peak nonlinearity, 4 fC to 400 fC, 800 ns (% of full scale)
     - at most 2
     - 0.17
     - 0.46
     - 0.24
     - 0.24
     - 0.31
     - met
   * - Peak nonlinearity, 4 fC to 400 fC, 200 ns (% of full scale)
     - at most 2
     - 0.54
     - 0.26
     - 0.24
     - 0.68
     - 0.60
     - met
   * - Residual 3 us after a 400 fC peak, 800 ns (% of the peak)
     - at most 1
     - 0.32
     - 0.38
     - 0.55
     - 0.14
     - 0.21
     - met
   * - CSA phase margin, worst of 0 and 270 pF and both ranges (deg)
     - at least 55
     - 62.8
     - 58.0
     - 60.6
     - 65.0
     - 67.7
     - met
   * - Gain-stage and Sallen-Key phase margin, worst of both ranges and codes 0 and 7 (deg)
     - at least 55
     - 84.3
     - 85.8
     - 88.4
     - 81.0
     - 69.8
     - met
   * - Output buffer phase margin (deg)
     - at least 55
     - 60.4
     - 62.2
     - 61.1
     - 60.1
     - 59.2
     - met
   * - Supply power, tt (mW)
     - at most 20
     - 19.93
     -
     -
     -
     -
     - met
   * - Model peak against the transistors, 100 fC, 800 ns (%)
     - at most 3
     - 0.49
     - 0.02
     - 0.48
     - 0.58
     - 1.12
     - met
   * - ENC at 270 pF, 800 ns, stretch (e-)
     - at most 2500
     - 2560
     - 2246
     - 2768
     - 2350
     - 2907
     - missed at tt, ss_hot and ff_hot
   * - Power-up: settled baseline against the DC point, worst range (mV, own)
     - at most 1
     - 0.0005
     - 0.0019
     - 0.0101
     - 0.0014
     - 0.0415
     - met
   * - Power-up: time to within 1 mV, worst range (us, own)
     - at most 1000
     - 787
     - 797
     - 801
     - 770
     - 770
     - met
   * - Cross-talk into a neighbour on shared references (% of the 400 fC peak, own)
     - at most 0.1
     - 0.0037
     - 0.0035
     - 0.0038
     - 0.0058
     - 0.0058
     - met
   * - Reference follower phase margin (deg, own)
     - at least 55
     - 86.0
     - 95.0
     - 90.1
     - 82.2
     - 78.4
     - met
   * - Peak shift against leakage, 10 nA to 300 nA against 100 nA, 100 fC, 800 ns, code 3 (%, own)
     - at most 2
     - 1.09
     - 2.93
     - 1.63
     - 0.57
     - 2.68
     - missed at ss_cold and ff_hot (pending)
   * - Least saturation margin, both ranges, 100 nA and 300 nA (mV, own)
     - at least 50
     - 101.3
     - 65.8
     - 90.8
     - 88.1
     - 64.2
     - met
   * - Supply rejection, 10 kHz to 30 MHz, worst range (dB, own)
     - at least 30
     - 21.6
     - 22.1
     - 20.2
     - 18.2
     - 19.4
     - missed (pending)

Under mismatch, with the kit's statistical models and fixed seeds:

- residual 3 us after a 400 fC peak, 10 samples at tt: 0.28 % to 0.35 %, and 10 samples at ss_hot:
  0.47 % to 0.59 % (sample 9), at most 1 %, met;
- untrimmed output baseline at 800 ns, 30 samples at tt: sigma 4.83 mV, at most 10 mV (stretch
  row), met.

The peaking-time rows trim the code for each process at 27 C and measure at the corner; the ENC
rows find their code the same way, then divide the integrated output noise from 1 kHz to 1 GHz
by the peak per electron of a 10 fC pulse. The trim search sets ss to code 0, tt to code 3 and ff
to code 7 in both ranges. The enc_800ns stretch row, the leakage row, the supply row and the
leakage-fit stretch row stay open in the pending list with their best figures.

Model agreement
~~~~~~~~~~~~~~~

The model bench (``signoff sim signoff/ledrion.toml model``, part of the sign-off run) fits
model/ledrion.va at each corner to the transistor channel at trim code 3: the AC response of each
block in place, so that each block is loaded by its real neighbour (probes on the nets between the
blocks, at 0 pF and 270 pF), and the output noise at 0 pF and 270 pF. It then moves Rf and the CR
zero until the model's DC transimpedance, from a +10 nA step at the input, and its tail 3 us (800
ns) or 1 us (200 ns) after the peak equal the transistors'. It runs the compiled model and
compares it with a transient of the transistors at 100 fC. The 200 ns error, the DC
transimpedances, the tails and the ENCs are printed, not rows. The transistors' ENC here is at
code 3 with the 100 fC peak, so it differs from the trimmed ENC rows above. The figures below are
from the model bench of the sign-off run.

======== ============ ============ ==================== =================== ===================
Corner   Peak error,  Peak error,  DC transimpedance,   ENC 800 ns, model   ENC 200 ns, model
         800 ns (row) 200 ns       800 / 200 ns (kohm)  / transistors (e-)  / transistors (e-)
======== ============ ============ ==================== =================== ===================
tt       0.49 %       1.77 %       699.6 / 80.9         2544 / 2566         4906 / 4877
ss_cold  0.02 %       0.73 %       768.3 / 89.3         2157 / 2187         3952 / 3974
ss_hot   0.48 %       0.40 %       803.2 / 93.7         2613 / 2649         4918 / 4987
ff_cold  0.58 %       2.86 %       589.8 / 68.0         2455 / 2458         4847 / 4737
ff_hot   1.12 %       2.64 %       617.5 / 71.4         3039 / 3048         6110 / 6027
======== ============ ============ ==================== =================== ===================

The model's DC transimpedance is the transistors' within 0.6 % at every corner (the table gives
the transistors'), and its tail within 0.1 % of the peak: at tt the 800 ns pulse undershoots by
0.59 % of its peak 3 us after it, on both. To meet the tail with H(0) and the band held, the fit
sets Rf to an effective value over the 100 fC pulse (637 kohm at 800 ns at tt) rather than the
CSA's small-signal one (see the failure notes). The 200 ns error is largest at ff (2.9 %), which
is not a row.

The fitted parameters at tt (model_r1.json and model_r0.json in the model bench's run folder), by
their names in model/ledrion.va:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - 800 ns range
     - 200 ns range
   * - CSA: a0, tau1, tau2
     - 1890, 401 ns, 0.50 ns
     - 1391, 341 ns, 1 ps
   * - CSA: cin, cf, rf
     - 10.2 pF, 1.08 pF, 637 kohm
     - 11.3 pF, 1.08 pF, 666 kohm
   * - CR and gain stage: k_cr, tau_z, tau_p, tau_g
     - 0.536, 900 ns, 304 ns, 16.8 ns
     - 0.060, 963 ns, 20.5 ns, 20.5 ns
   * - Sallen-Key 1: k, tau, q
     - 1.000, 123 ns, 0.542
     - 0.989, 29.9 ns, 0.656
   * - Sallen-Key 2: k, tau, q
     - 1.000, 122 ns, 0.541
     - 0.991, 28.9 ns, 0.626
   * - R5 C5: k_5, tau_5; buffer: k_buf, tau_buf
     - 1.008, 124 ns; 2.04, 52.4 ns
     - 1.007, 22.5 ns; 2.05, 12.7 ns
   * - Series noise: en_white, en_flicker
     - 0.96e-18 V2/Hz, 13.6e-15 V2
     - 0.89e-18 V2/Hz, 0
   * - Parallel noise: ileak (2qI), in_white
     - 100 nA, 0
     - 100 nA, 0
   * - Shaper noise: icr_white, eg_white
     - 5.0e-15, 7.5e-15 V2/Hz
     - 0, 2.4e-15 V2/Hz
   * - vin0, vout0
     - 1.299 V, 1.349 V
     - 1.299 V, 1.287 V

At 200 ns the CSA's second pole sits at the fit's lower bound of 1 ps and the CR pole and the
gain stage's pole come out equal: the response in place needs no more there. The series 1/f
term comes out at zero at 200 ns, where the shaping leaves it too little weight to be told from
the white noise. The model's ENC is within 1.4 % of the transistors' at 270 pF at 800 ns and within
2.3 % at 200 ns; against detector capacitance see the ENC curve below.

Curves
------

Each plot comes from the transistors at tt (leaves' schematics, CSA core from its extracted
layout) unless it says the model; doc/curves.rst gives the command behind each.

Pulse shapes over the trim code, both ranges (100 fC, output less a quiet run). The peaking time
spans 641 ns to 1022 ns at 800 ns and 167 ns to 243 ns at 200 ns over codes 0 to 7; code 3 gives
93.9 mV at 812 ns and 56.2 mV at 204 ns.

.. image:: pulses.png
   :width: 100 %

ENC against detector capacitance, model from 0 pF to 300 pF and transistors at 0, 68, 135, 203
and 270 pF (trim code 3, 100 fC peak; doc/encslope.rst). The transistors' least-squares line from
0 pF to 270 pF is 1167 e- + 4.88 e-/pF at 800 ns and 1449 e- + 12.46 e-/pF at 200 ns, and the
curve rises at 6.7 e-/pF and 12.9 e-/pF at 270 pF; the model's line through the same points is
1091 e- + 5.08 e-/pF and 1269 e- + 13.26 e-/pF.

.. image:: encslope.png

Linearity residuals from 4 fC to 400 fC, of full scale (inl800 and inl200 benches, code 3): at
most 0.17 % at 800 ns and 0.54 % at 200 ns at tt.

.. image:: inl.png

Rate scan on the model: baseline shift against Campbell's r Q H(0) and the peak loss of the 5 %
of events that lose most, at the records' realised rates from 1 kHz to 116 kHz, 200 events a rate
(doc/ratescan.rst). At 116.2 kHz and 800 ns the baseline shifts 8.13 mV with 100 fC events (7.00 mV
at an even 100 kHz) and a fifth of the events pile up; the typical event keeps its peak within
0.01 % at every rate.

.. image:: ratescan.png

Power-up from zero in both ranges (powerup bench): the baseline comes within 1 mV of the DC point
after 787 us (800 ns) and 570 us (200 ns) at tt, and 801 us at worst (ss_hot, sign-off run).

.. image:: powerup.png

Cross-talk into a second channel on the same vref, vrefs and vgf, 400 fC into the first at 800 ns
(xtalk bench): 13.7 uV or 0.0037 % of the 372.4 mV peak at tt, the largest excursion of the
neighbour 1.2 us after the charge.

.. image:: crosstalk.png

Overload: 2 pC and 10 pC in both ranges against a run without charge (overload bench, code 3). The
output comes back to within 1 mV of its idle level 4.24 us (2 pC) and 4.95 us (10 pC) after the
charge at 800 ns, and 1.71 us and 2.29 us at 200 ns, with no stuck state: the output, the CSA
output and the held gate line of Mf are within 0.6 mV of the quiet run over the last fifth of the
record (doc/curves.rst).

.. image:: overload.png

Loop gain of every feedback loop that sign-off checks, by double injection at the loop benches'
breaks, crossovers marked; the phase margins over the corners are in the results table.

.. image:: loops.png
   :width: 100 %

The drawn CSA core (Magic, layout/csa_core.tcl): the common-centroid input pair of four ABBA rows
with dummies, the cascodes to the right, Cf, Mf and Cc above. It passes DRC (KLayout's deck and
Magic's full rules) and LVS, and its extraction is what every channel bench simulates
(``signoff run signoff/csa_core.toml``, SIGNOFF PASS; area 72749 um2).

.. image:: csa_core_layout.png


Leakage
-------

Mf carries the detector's leakage in weak-inversion saturation from 10 nA up, because the vgf
replica is 875 times its W/L, and the CR network is trimmed so that its admittance into vd is
twice the CSA's effective feedback admittance (Cf, its wiring and Ctot/A). The leakshift bench of
the sign-off run (100 fC at code 3, transistors) gives the peak's largest shift from 10 nA to
300 nA against its value at 100 nA at 800 ns, a row of the project's own at most 2 %:

========  ======  =======  ======  =======  ======
Corner    tt      ss_cold  ss_hot  ff_cold  ff_hot
========  ======  =======  ======  =======  ======
Shift     1.09 %  2.93 %   1.63 %  0.57 %   2.68 %
========  ======  =======  ======  =======  ======

At tt the 800 ns peak moves +0.24 % at 10 nA, -1.09 % at 300 nA and -3.2 % at 1 uA, and the 200 ns
peak -2.1 %, +1.4 % and +3.4 % (leakshift bench of the sign-off run). The row is missed at ss_cold and ff_hot: Cd is all MIM while about a fifth of the
CSA's effective feedback capacitance is not, and the CSA's gain in the shaping band moves with
the corner, so the match that holds at tt leaves the zero slow at ss and -20 C and fast at ff and
70 C. It stands in the pending list (doc/failures.rst gives the three attempts). The residual 3 us
after a 400 fC peak is 0.05 % at 300 nA and 0.86 % at 10 nA at tt, 1.3 % at 10 nA at ss_cold, where
the CSA's time constant is several microseconds; the residual row is at 100 nA.

The output idles higher with more leakage, because the pole-zero copies return it through Rd and
the gain stage and the buffer follow: at tt and 800 ns 14 mV under vref at 10 nA, 49 mV over it at
100 nA, 189 mV at 300 nA and 675 mV at 1 uA (0.69 mV per nA), and 20 mV under vref to 60 mV over
it at 200 ns. The largest leakage at which the 400 fC pulse still keeps its peak within 2 % of its
value at 100 nA is printed by the leakfit bench at each corner (a stretch row of at least 300 nA):
377 nA at tt, 272 nA at ss_cold, 357 nA at ss_hot, 220 nA at ff_cold and 514 nA at ff_hot
(leakfit bench of the sign-off run). The 400 fC peak falls gradually with the leakage, by
1.1 % at 300 nA at tt and 3.8 % at ff_cold, where the 100 fC peak moves 1.1 % and 0.6 %, so the
loss is the large pulse's own: with Mf in saturation its current grows steeply with the CSA
output, and the copies, whose drains follow vd, do not follow it exactly at 400 fC. Before this
revision the same figure was 849 nA at tt (leakage sweep), with Mf in its linear region and the
pole-zero matched to the drawn Cf only. Not mended yet (doc/failures.rst).

The leakage sweep of ``make curves`` (doc/curves.rst, Leakage tolerance) was rerun on the present
channel at tt from 0 to 750 nA, where signoff's 60-minute limit for one bench stopped it. Against
its 372.4 mV at 100 nA the 400 fC pulse peaks within 0.8 % from 0 to 200 nA, 1.1 % lower at
300 nA, 2.4 % lower at 400 nA and 12.7 % lower at 750 nA. The CSA idles 290 mV over vref at
100 nA and its linear limit sits near 1.2 V over vref, so it keeps at least 687 mV of headroom up
to 750 nA. The stopped run left no table to draw, so the picture below is from the channel before
the pole-zero repair and shows its whole sweep to 1 uA.

.. image:: leakage.png


Supply and references
---------------------

From the psrr bench of the sign-off run (an .ac run of the closed channel at code 3 with the
sampling clock held at its DC levels, every supply pin of the channel on the bench's vdda),
transistors:

========  =========================  ==========================
Corner    Worst range                Other range
========  =========================  ==========================
tt        21.6 dB (800 ns, 0.8 MHz)  22.5 dB (200 ns, 4.0 MHz)
ss_cold   22.1 dB                    23.0 dB
ss_hot    20.2 dB                    24.8 dB
ff_cold   18.2 dB (800 ns)           19.8 dB (200 ns)
ff_hot    19.4 dB                    20.2 dB
========  =========================  ==========================

At tt 1 mV of ripple at the worst frequency reads as 0.09 fC at 800 ns and 0.13 fC at 200 ns,
against 0.4 fC and 1.6 fC before the repairs of this revision (the review of the finished channel).
The rejection is the smallest ``|vdda/out|`` from 10 kHz to 30 MHz, and its charge is the output
ripple per mV of supply over the conversion gain of the same range. The CSA's output carries most
of it: the CSA's tail and its load mirror are the paths left, the tail moving by about
1.7 mV per V of ripple in the shaping band and 10 mV/V at 30 MHz. The supply row of the project's
own (at least 30 dB) is not met and stands in the pending list; a chip's own filter on vdda
adds to these figures, and the chip must keep the ripple on vdda inside the shaping band to
about a millivolt for it to stay under the channel's own noise.

The other pins are gained, not rejected (worst over the band, both ranges, every corner):

- vssa: gained by about 14 dB at tt in both ranges (13 dB to 14 dB at every corner in
  an earlier run of the bench before the shaper amplifiers and the load mirror changed). The chip must hold the channel's vssa to the ground of its detector and
  references in the shaping band.
- vref: +52 dB (800 ns, worst at 0.5 MHz) and +47 dB (200 ns, at 2.4 MHz) at tt. vref is the CSA's reference input, so its ripple reaches the output as the
  input's own, times the detector's capacitance over Cf: 1 uV of ripple on vref in the band reads
  as about 0.4 fC. The reference DAC with its bypass must hold vref's noise and ripple in the
  band well under 0.1 uV.
- vrefs: +9 dB (800 ns, worst at 0.4 MHz) and +8 dB (200 ns, at 2.4 MHz) at tt, through the reference follower into the shaper's returns.

Saturation margins
------------------

Every device meant to be saturated (the CSA's input pair, tail source and its cascode, both
folding and load cascodes, the bleeding sinks and the load mirror, and each amplifier's pair,
load and tail) keeps at least 64 mV of ``|Vds| - |Vdsat|`` at idle in both ranges, at 100 nA and at
300 nA of leakage, at every corner (margins bench; worst 64.2 mV at ff_hot in the CSA's tail source, 65.8 mV at ss_cold in its cascode). The bench finds each device
by its terminal nets in the netlist that signoff simulates.


Leaf schematics
---------------

Each leaf is an xschem schematic in cells/, drawn in signal flow with wires; ``make
schematic-pictures`` writes these pictures (doc/schematics/). The drawings were redrawn from
sheets of devices joined only by labels; the netlists that xschem writes from them are the same
as before, device for device and net for net.

Bias: the master mirror from ibias, the reference currents of every block, the Mf replica on vref (875 times Mf's W/L, so that Mf works in weak-inversion saturation from 10 nA of leakage) and the held gate line of Mf and its copies.

.. image:: schematics/bias.png
   :width: 100 %

CSA core (drawn): the PMOS input pair, the cascodes, Cf, Mf and Cc.

.. image:: schematics/csa_core.png
   :width: 100 %

CSA load: the pair's cascoded tail in its own vdda well with its reference at the tail's drain voltage, the bleeding sinks, the folded branches' load mirror (480 ohm of degeneration) with the branch from vdda to f2 that cancels its supply path, and the cascode bias.

.. image:: schematics/csa_load.png
   :width: 100 %

CR stage: Cd (two units of Cf and the 0.875 pF trim Cdt), the two pole-zero copies of Mf, Rd with its range switch, the 1.2 pF Cdg that the 800 ns range switches from vd to vssa, and the gain-of-2.5 stage with a PMOS pair, an NMOS mirror and an NMOS output.

.. image:: schematics/cr_pz.png
   :width: 100 %

Sallen-Key stage (used twice): the amplifier (PMOS pair, NMOS mirror and output, Miller capacitor to vssa), the range-switched resistor banks, the trimmed capacitor banks and the range-switched nulling resistor.

.. image:: schematics/sallen_key.png
   :width: 100 %

Output buffer: R5 with its range switch, the trimmed C5, the amplifier of gain 2 (class-A output, its source's gate held to vdda) and its divider.

.. image:: schematics/out_buf.png
   :width: 100 %

Control: the range and trim inverters.

.. image:: schematics/ctl.png
   :width: 100 %

Reference follower of vrefs, which takes the shaper's return currents (PMOS pair, NMOS mirror and output).

.. image:: schematics/ref_buf.png
   :width: 100 %


Planted faults
--------------

Three slips that a designer could make in the circuits are planted as [[fault]] entries of
signoff/ledrion.toml: each is a patch in tests/faults/ that signoff applies to a copy of the
project, whose first lines say that it is a deliberate test bug, and each must make one row fail.
The drawn core has its own planted layout fault in signoff/csa_core.toml (Mf's well strapped to
in), which LVS catches. The sign-off run of 2026-12-21 caught all three circuit faults (faults:
3 of 3 passed); the figures below are from its fault runs.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Fault
     - Row that fails
     - What the row read on a copy with the fault (one run of the bench)
   * - One of the two pole-zero copies of Mf left out of the CR stage
     - residual
     - 2.65 % at ss_hot, 1.65 % at ss_cold, 1.46 % at tt and 1.12 % at ff_hot, against 0.55 % at
       worst without the fault
   * - The Sallen-Key nulling resistor's switch on the wrong phase of the range line
     - sk_pm
     - 38.9 deg at ss_cold, 800 ns, code 0, and 47.0 deg at ff_hot, 200 ns, code 0 (69.8 deg
       worst without the fault)
   * - Ra and Rb of the gain stage swapped (gain 1.68 instead of 2.5)
     - enc_200ns
     - 6139 e- at ff_hot (5669 e- without the fault)

The faults move the model's figures as well, since the model is fitted to the faulty channel. On
the model bench at tt of the channel before this revision the swapped gain resistors took the
model's 800 ns peak from 83.4 mV to 57.1 mV and its 200 ns ENC from 5097 e- to 5315 e-, and the
missing pole-zero copy doubled the fitted CR zero from 672 ns to 1365 ns; that bench was not
rerun with the faults on the present channel.


What was not run
----------------

These were not run, or run only in part; every figure above holds only for what was run.

- Mismatch: 10 samples of the residual at tt and at ss_hot, 30 of the baseline at tt; the
  power-up bench at ten samples outside CI (doc/powerup.rst). No mismatch of the other rows.
- Corner crossings (slow devices at a high supply, and so on): only each block's shortest bench,
  at three crossings, outside CI (doc/crossings.rst); not the ENC, nonlinearity, trim, residual,
  cross-talk or model benches.
- The curves of this sheet, the leakage sweep, the overload, the rate scan and the ENC slope: at
  tt only. The rate scan runs on the model; the ENC slope on the model from 0 pF to 300 pF and on
  the transistors at 0, 68, 135, 203 and 270 pF, at trim code 3.
- Layout: only the CSA core is drawn and extracted (capacitance only). The other leaves are
  schematics with estimated wire loads; there is no layout, DRC or LVS of the whole channel, and
  no resistance of the wiring outside the core's devices.
- Noise in transient: ngspice's devices are silent in a transient, so the rate scan is noiseless,
  and the ENC figures come from .noise alone.
- The model is linear and fitted at the bench's 100 nA of leakage and code 3: it does not carry
  the channel's curvature, the change of Mf's operating point with leakage or mean current, the
  trim codes other than 3, or temperature between corners. Its Rf is an effective value that
  matches the transistors' DC transimpedance and tail, not the CSA's small-signal one.
- Substrate coupling, ESD, more than two channels on shared references, and switching range or
  trim while the channel runs.
- The leakage rows and curves at 10 nA to 1 uA at code 3 only, and the supply rejection at code 3
  from an .ac run: ngspice has no periodic analysis, so the sampling switch's clock is held at its
  DC levels there.
