# Ledrion

Ledrion is one readout channel for an avalanche photodiode on a CsI crystal of an electromagnetic
calorimeter: a charge-sensitive amplifier (CSA) with a MOS feedback resistor, a CR differentiator
with pole-zero cancellation, two Sallen-Key stages and an output buffer with the fifth pole ahead
of it, making a CR-RC^5 shaper that peaks 200 ns or 800 ns after the charge's centroid. It is
built from the SKY130 g5v0d10v5 devices, res_high_po and cap_mim_m3_1 at 3.3 V, and is meant as
drop-in IP for a multichannel chip. Its main figure is the equivalent noise charge (ENC) with a 270 pF detector.

```
            Cf 1 pF                                             range, trim[2:0]
          +--||--+                                                   |
          +-[Mf]-+ vgf_hold                                          v
 in ------| CSA  |-- vcsa --[ Cd, 2 Mf copies, Rd ]--vd--[x2.5]-[ SK1 ]--[ SK2 ]--[ R5 C5 ]--[ x2 ]-- out
 APD      |      |                          |                  |                        |        5 pF +
 270 pF   +------+                          +------ vrefs_int -+------------------------+  sampling switch
                                                        ^
                                              vrefs --[x1] reference follower
```

The detector's electrons are integrated on a 1 pF MIM capacitor. A PMOS MOS resistor (Mf) in its
own n-well on the CSA output discharges it, and two identical copies of Mf across Cd in the CR
stage cancel that pole, all on one gate voltage set by an on-chip replica from the vgf pin. The
replica is 875 times Mf's W/L, so Mf carries the detector's leakage in weak-inversion saturation
from 10 nA up (its time constant is about 0.9 us at 100 nA), where its conductance and capacitance
track the copies'. Cd is two units of Cf's size plus a 0.875 pF trim (Cdt): the pole-zero cancels
when the CR network's admittance into vd is twice the CSA's effective feedback admittance, and the
latter holds Cf, its drawn wiring and Ctot/A, the detector's capacitance over the CSA's gain in the
shaping band, about 0.2 pF in all. The three gates sit on a line of their own in each channel, fed
from the vgf pin through 800 kohm and held by 50 pF, so that the charge a hit puts on them stays
off the pin that a chip shares between its channels.

The CSA is a folded cascode with a PMOS input pair of 8 mm a side at 1.8 mA each. Its tail source
is cascoded in its own vdda well, with its reference at the tail's own drain voltage and both gate
lines held to vdda, so that supply ripple hardly moves the tail node: a moving tail puts charge on
the input through the pair's gate capacitance. Degenerated bleeding sinks of 2.35 mA take the
pair's current at the folding nodes, so the folded branches run light, and the output resistance
and with it the open-loop gain stay high. Its load mirror is kept small (two 200 um devices a side
behind 480 ohm of degeneration) so that the mirror pole stays well above the 0 pF crossover, which
lets a 2 pF compensation capacitor hold the phase margin.

After the CR node a gain-of-2.5 stage drives the two Sallen-Key stages, and the output buffer has
a gain of 2, so the noise of the later stages counts 0.4 of what it would at the CSA's own gain.
The shaper amplifiers (the gain stage, both Sallen-Key stages and the reference follower) have a
PMOS pair, an NMOS mirror and an NMOS output stage, so that their Miller capacitors hold the
outputs to vssa and not to vdda; the output buffer's output source is a plain current source held
to vdda. Rd and the dividers of both gain stages return their current to vrefs_int, the output of
a per-channel follower of the vrefs pin, so that neither the CSA's reference vref nor the shared
vrefs pin carries signal current. Range (200 ns or 800 ns) switches the resistor banks, and a
3-bit trim code scales every integrator capacitor by 0.72 + 0.1 code.

## Results

All figures below come from one run of `signoff run signoff/ledrion.toml` of 2026-12-21 at the
five corners of the specification: tt (3.3 V, 27 C), ss_cold and ss_hot (ss, 3.0 V, -20 C and
70 C, resistors and capacitors high) and ff_cold and ff_hot (ff, 3.6 V, -20 C and 70 C, low). The
CSA core is simulated from its drawn layout (Magic's extraction, capacitance only, with each
device's parallel fingers merged and the drawn pair's gate resistance in the ENC benches); the
other leaves are schematics with estimated wire loads. signoff labels every row "on the
schematic" because of those leaves. Every row of the specification is met. Four rows stand open
in `signoff/pending` with their best figures: the stretch row for ENC at 800 ns, and three rows of
the project's own, the gain against detector leakage, the supply rejection and the largest
leakage at which a 400 fC pulse keeps its peak (a stretch row). The same run catches all three
planted circuit faults. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every row at each corner, the pins with their levels
and rejection, the model's agreement and the curves.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Conversion gain, 100 fC, 800 ns | 0.3 to 1.2 mV/fC | 0.939 | 0.836 (ss_hot), 1.049 (ff_cold) | met |
| ENC at 270 pF, 800 ns | at most 3500 e- | 2560 | 2907 (ff_hot) | met |
| ENC at 270 pF, 200 ns | at most 6000 e- | 4908 | 5669 (ff_hot) | met |
| Peaking time, 800 ns, trimmed at 27 C | 720 to 880 ns | 811 | 750 (ss_cold), 840 (ff_hot) | met |
| Peaking time, 200 ns, trimmed at 27 C | 180 to 220 ns | 204 | 188 (ff_cold), 210 (ss_hot) | met |
| Peak nonlinearity, 4 fC to 400 fC, 800 ns | at most 2 % | 0.17 | 0.46 (ss_cold) | met |
| Peak nonlinearity, 4 fC to 400 fC, 200 ns | at most 2 % | 0.54 | 0.68 (ff_cold) | met |
| Residual 3 us after a 400 fC peak | at most 1 % | 0.32 | 0.55 (ss_hot) | met |
| Residual under mismatch, 10 samples at tt and at ss_hot | at most 1 % | 0.35 | 0.59 (ss_hot, sample 9) | met |
| CSA phase margin, 0 and 270 pF, both ranges | at least 55 deg | 62.8 | 58.0 (ss_cold, 0 pF, 200 ns) | met |
| Gain-stage and Sallen-Key phase margin | at least 55 deg | 84.3 | 69.8 (ff_hot, 200 ns, code 0) | met |
| Output buffer phase margin | at least 55 deg | 60.4 | 59.2 (ff_hot) | met |
| Supply power, tt | at most 20 mW | 19.93 | | met |
| Model peak against the transistors, 100 fC, 800 ns | at most 3 % | 0.49 | 1.12 (ff_hot) | met |
| ENC at 800 ns, stretch | at most 2500 e- | 2560 | 2907 (ff_hot) | missed at three corners (stretch) |
| Baseline sigma under mismatch, stretch | at most 10 mV | 4.83 | | met (stretch) |
| Power-up: settled baseline against the DC point | at most 1 mV (own row) | 0.0005 | 0.041 (ff_hot, 800 ns) | met |
| Power-up: time to within 1 mV | at most 1000 us (own row) | 787 | 801 (ss_hot, 800 ns) | met |
| Cross-talk into a neighbour on shared references | at most 0.1 % (own row) | 0.0037 | 0.0058 (ff_cold) | met |
| Reference follower phase margin | at least 55 deg (own row) | 86.0 | 78.4 (ff_hot) | met |
| Peak shift against leakage, 10 nA to 300 nA, 100 fC, 800 ns | at most 2 % (own row) | 1.09 | 2.93 (ss_cold), 2.68 (ff_hot) | missed at two corners, pending |
| Least saturation margin, both ranges, 100 nA and 300 nA | at least 50 mV (own row) | 101 | 64.2 (ff_hot) | met |
| Supply rejection, 10 kHz to 30 MHz, both ranges | at least 30 dB (own row) | 21.6 | 18.2 (ff_cold, 800 ns) | missed, pending |
| Largest leakage at which 400 fC keeps its peak within 2 % | at least 300 nA (own stretch row) | 377 | 220 (ff_cold), 272 (ss_cold) | missed at two corners (stretch) |

The output baseline over the 30 mismatch samples at tt (800 ns range, code 3) has a sigma of
4.83 mV. At 100 fC and tt the output peaks 93.9 mV above its idle level after 812 ns, and 56.2 mV
after 204 ns in the fast range (pulses bench of `make curves`, code 3). At 270 pF and ff_hot the
CSA's output rises from 10 % to 90 % of its peak in about 100 ns in the 200 ns range, and a fifth
of the output noise power comes from the stages after the CSA (enc200 log, one run at ff_hot
before the load mirror's cancellation branch). The Mf gate pin idles between 0.32 V (ss_cold) and 0.60 V (ff_hot), and Mf carries the 100 nA
of leakage with 255 mV to 324 mV across it, in weak-inversion saturation (pulse bench). Each channel draws the vgf replica's
0.5 uA from vref, returns 0.5 uA into the vgf sink and draws no measurable current from vrefs
(xtalk bench). doc/pulse.png (from `make demo`) shows both ranges at tt.

## Model

model/ledrion.va is the channel in Verilog-A for OpenVAF, compiled at build time (`make model`)
and loaded into every ngspice run through the configuration's osdi entry. Each pole is a ddt()
state written as its block's equation: the CSA as an amplifier of two poles around Cf and Rf with
its input capacitance, the CR stage with its pole-zero zero, the gain stage's pole, each
Sallen-Key stage's two poles, R5 C5 and the buffer. white_noise and flicker_noise sources carry
the CSA's series noise, the detector leakage's 2qI, the other parallel noise and the shaper's
own. The model bench fits it at each corner to the transistor channel (each block's AC response in
place, loaded by its real neighbour, and the output noise at 0 pF and 270 pF; meas/modelfit.py),
then moves Rf and the CR zero so that the model's DC transimpedance and its tail after the peak
equal the transistors' (from a +10 nA step at the input and their 100 fC pulse), so Rf is an
effective value over the pulse. In the sign-off run its 100 fC peak at 800 ns lies within 0.02 %
(ss_cold) to 1.12 % (ff_hot) of the transistors' (the model_peak row). Two long records run on it
at tt, outside CI, with the transistors beside them:

| Command | Result (tt, code 3) |
|---|---|
| `make encslope` | ENC against detector capacitance. The transistors at 0, 68, 135, 203 and 270 pF give 1273, 1425, 1735, 2134 and 2566 e- at 800 ns (least squares 1167 e- + 4.88 e-/pF from 0 to 270 pF, 6.7 e-/pF locally at 270 pF) and 1586, 2164, 3048, 3990 and 4877 e- at 200 ns (1449 e- + 12.46 e-/pF, 12.9 e-/pF at 270 pF). The model's line over the same points is 1091 e- + 5.08 e-/pF and 1269 e- + 13.26 e-/pF; it lies within 2.8 % of the transistors from 135 pF up and 4 % to 12 % under them at 0 pF and 68 pF ([doc/encslope.rst](doc/encslope.rst)) |
| `make ratescan` | Poisson trains of 200 events on the model at nominal 1 kHz to 100 kHz, each figure at the record's realised rate: with 100 fC events the baseline shifts 8.13 mV at 116.2 kHz and 800 ns (7.00 mV at an even 100 kHz) and 0.81 mV at 99.9 kHz and 200 ns, each within 0.4 % of Campbell's r Q H(0) with the transistors' DC transimpedance (699.6 kohm at 800 ns, 80.9 kohm at 200 ns); the typical event keeps its peak within 0.01 %, and a fifth of the events pile up at 116 kHz and 800 ns ([doc/ratescan.rst](doc/ratescan.rst)) |

## Drawn core

The CSA core (csa_core) is drawn in Magic by layout/csa_core.tcl with the kit's own device
generators and hand-placed wires, and `make layout` writes it to build/layout. The input pair's
16 devices of 50 fingers sit in four rows of the same ABBA order (M1 in the outer columns, M2 in
the inner ones), so that both sides share one centroid, with a two-finger dummy tied to tail at
each end of every row. Every gate finger is contacted at both ends. The pair's n-well is tied to
tail by a tap ring and by a tap strip between rows, which keeps every finger within the 15 um
latch-up reach of a tap. The cascodes sit to the right (M3 and M4 in a substrate ring, M5 and
M6 in an n-well on vdda), Cf and Mf (in its own n-well on fb) above the pair's input bus, and the
two Cc units beside them, joined to out through metal4. The numbers of Cc and Cf units are
variables at the top of the script. The channel's benches simulate Magic's extraction of this
layout with each device's parallel fingers merged into one instance (`make extracted`), which is
about nine times faster than the 840 separate fingers and leaves every wiring capacitance as it
is.

The core has its own configuration, signoff/csa_core.toml, whose one row is the CSA's phase
margin on the extracted core with the other leaves as schematics (benches/core_loop.sp). From
one `signoff run signoff/csa_core.toml` (2026-12-21, on the present channel), which ends in
SIGNOFF PASS:

| Figure | Value | From |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no error | drawn layout |
| LVS against the schematic | match | extracted layout |
| Area | 72749 um2 | drawn layout |
| CSA phase margin, 0 pF and 270 pF, both ranges | 62.8 deg at tt, 58.0 deg worst (ss_cold, 0 pF, 200 ns) | extracted core |
| Gate resistance of each side of the pair | 0.48 ohm | drawn fingers (`make gate-resistance`) |

The kit's MOS models carry no gate resistance and the extraction is capacitance only, so the
pair's poly is estimated apart: a finger contacted at both ends counts a twelfth of its poly
resistance, plus its poly contacts and the metal1 bar that feeds each row, with the sheet and
contact resistances of the kit's Magic technology file. The planted layout fault (Mf's well
strapped to in) is caught by LVS.

![Drawn CSA core](doc/csa_core_layout.png)

## Pins

| Pin | Level | Function |
|---|---|---|
| in | vref | CSA input, to the APD cathode; electrons arrive here. It idles 0.5 mV to 0.7 mV under vref (the load mirror's cancellation branch) |
| out | vref + idle + up to 0.45 V | shaped pulse, drives 5 pF and a sampling switch; idles 34 mV (ff_hot) to 56 mV (ss_cold) above vref at 800 ns with 100 nA of leakage |
| range | 0 or vdda | 0 selects 200 ns, 1 selects 800 ns |
| trim2, trim1, trim0 | 0 or vdda | capacitor trim code, 3 nominal |
| vref | 1.3 V | CSA reference and the vgf replica's source, from the chip's reference DAC (bypass 100 nF); each channel draws the replica's 0.5 uA from it. Its ripple in the shaping band reaches the output at +52 dB (800 ns) and +47 dB (200 ns) at tt, about 0.4 fC per uV,, as the CSA input's own, so the DAC with its bypass must hold it well under 0.1 uV there |
| vrefs | 1.3 V | shaper reference, from the reference DAC (bypass 100 nF); it drives only the input gate of each channel's reference follower, which takes the shaper's return currents from the supply; its ripple reaches the output at +9 dB at tt |
| vgf | 0.32 V to 0.60 V | Mf gate bias; sink 0.5 uA per channel from the pin, the on-chip replica (875 times Mf's W/L) sets the voltage; the gates settle to it with a 40 us time constant |
| ibias | about 1 V | master bias, source 10 uA into the pin |
| vdda | 3.0 V to 3.6 V | supply, 6.04 mA at tt; its ripple reaches the output at -21.6 dB at tt and -18.2 dB at worst (ff_cold, 800 ns), 0.09 fC per mV of ripple at 800 ns and 0.13 fC per mV at 200 ns at tt (psrr bench) |
| vssa | 0 V | ground of the channel; its ripple against the detector's and references' ground is gained by about 14 dB at tt (psrr bench) at the output |

## Running it

A fresh machine of this kind needs two commands, from the repository root:

| Command | What it does |
|---|---|
| `make demo` | netlists the cells and shoots 100 fC through the channel in both ranges at tt, printing the peak and peaking time and writing doc/pulse.png |
| `bash .ci/run` | installs scipy, matplotlib and pytest, then runs `make check`: netlists, the compiled model, the drawn core and its extraction, the measurement tests, the whole `signoff run` of signoff/ledrion.toml and of signoff/csa_core.toml, and the pending list |

The project needs ngspice, xschem, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off
command of this machine. signoff runs every bench at the five corners of the specification and
judges each figure against the locked limits; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Anything not met yet stands in `signoff/pending`, which CI prints.
While designing, `make sim BENCH=pulse CORNER=tt` runs one bench at one corner. Outside CI,
`make powerup-mismatch` runs the power-up bench at ten mismatch samples, `make crossings` runs
each block's shortest bench at three corner crossings, `make ratescan` runs the model's rate
scan, `make encslope` the ENC against detector capacitance on the model and the transistors,
`make curves` makes the datasheet's transistor curves (overload included), `make pzmatch`
compares the CR network's admittance with the CSA's feedback at one corner, and
`make schematic-pictures` pictures every leaf (doc/powerup.rst, doc/crossings.rst,
doc/ratescan.rst, doc/encslope.rst, doc/curves.rst). The project also needs OpenVAF (`openvaf`)
to compile the model.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | the xschem leaf cells and their symbols: bias, csa_core, csa_load, cr_pz, sallen_key, out_buf, ctl, ref_buf, and the script that pictures them |
| spice/ | ledrion.spice, the channel above the leaves, with every loop also brought out |
| benches/ | ngspice decks, the fixture they share (detector, references, output load), the command benches and their readers |
| layout/ | csa_core.tcl, the CSA core drawn in Magic with the kit's device generators, and the script for its picture |
| model/ | ledrion.va, the channel model for OpenVAF |
| meas/ | measurement code (ENC, peak, nonlinearity, residual, trim search, loop gain, the pair's gate resistance, the model fits, pile-up), tested in tests/ |
| signoff/ | the configuration, the copied locked limits and the pending list |
| tests/faults/ | the planted faults, patches that signoff applies to a copy |
| doc/ | design review table, design failures, plots, and in schematics/ a picture of each leaf from `make schematic-pictures` |

## Benches

Every bench feeds the channel from the same fixture: an APD of 270 pF with 100 nA of leakage (a
reverse-biased diode, so its shot noise appears in .noise; the leakage bench sets it through the
fixture's ileak), 2 ohm and 5 nH in series, charge as a
trapezoid current with 2 ns edges, vref and vrefs each through 1 kohm with 100 nF, 10 uA into
ibias, 0.5 uA sunk from vgf, the control pins through 1 kohm, and at the output 5 pF plus a g5v0d10v5
transmission gate into 1 pF clocked at 10 MHz with 2 ns edges. Pulse figures subtract a run
without charge, which removes the idle level and the switch's kick-back. The fixture also sets
nodesets at the tt idle levels, and every deck checks vref, the CSA output and out against
windows before any charge and quits with an error on a false state (doc/powerup.rst).

| Bench | What it measures |
|---|---|
| pulse | gain and peaking time at 100 fC, 800 ns, code 3; idle level; vgf and Mf's drain-source voltage |
| trim | finds the code for each range at 27 C for the corner's process, then the peaking time at the corner, counted from the centroid of the charge to the output's peak, which for a charge this short is the shaper's impulse-response peaking time |
| enc800, enc200 | find their own code the same way, then ENC: the .noise output from 1 kHz to 1 GHz over the peak per electron of a 10 fC pulse, with the drawn pair's gate resistance in series with its gates; the log lists the largest contributors, the CSA's rise at 270 pF and the share of noise power after the CSA |
| inl800, inl200 | best-line nonlinearity of the peaks from 4 fC to 400 fC, of full scale |
| residual | finds its code, then the output 3 us after the peak of 400 fC, as a magnitude of the peak |
| csa_loop, sk_loop, buf_loop, ref_loop | loop gain by double injection at each amplifier's out/fb break, phase margin |
| power | supply power from a transient of the idle channel, bench bias currents included |
| baseline | idle output above vref, for the mismatch row |
| powerup | supply, references and bias currents ramped from zero in 10 us; the baseline's distance from the DC point after 1.5 ms and its settling time, in both ranges |
| xtalk | two channels on one vref, vrefs and vgf (one 1 uA sink), each with its own detector and load; 400 fC into one at 800 ns, code 3; the other's largest output excursion after subtracting a quiet run, of the hit peak; the DC current each channel returns into vref, vrefs and vgf |
| model | fits the model at the corner to the transistor channel (AC of each block in place at 0 and 270 pF, output noise at 0 and 270 pF, code 3, then the DC transimpedance from a +10 nA step and the tail after the peak), then compares the compiled model's 100 fC peak with the transistors' at 800 ns (the row) and 200 ns, both ENCs at 270 pF, and both DC transimpedances and tails |
| leakshift | the 100 fC peak at 10 nA, 300 nA and 1 uA of detector leakage against its value at 100 nA in both ranges (code 3), the output's idle level at each leakage, and the residual 3 us after a 400 fC peak at 10 nA and 300 nA |
| leakfit | the largest leakage at which a 400 fC pulse keeps its peak within 2 % of its value at 100 nA (800 ns, bisected) |
| margins | \|Vds\| - \|Vdsat\| of every device meant to be saturated (the CSA's pair, tail, cascodes, sinks and load mirror, and each amplifier's pair, load and tail), found by its terminal nets in the simulated netlist, at idle in both ranges at 100 nA and 300 nA |
| psrr | an .ac run with the sampling clock held: the rejection of vdda at the output from 10 kHz to 30 MHz in both ranges, its worst frequency and its charge in fC per mV, the rejection at the CSA output and the tail node's movement, and the gain from the vssa, vref and vrefs pins |
| pulses | outside CI (benches/datasheet.toml): 100 fC at every trim code in both ranges, peak and peaking time |
| overload | outside CI (benches/datasheet.toml): 2 pC and 10 pC in both ranges, recovery to within 1 mV of the idle output, and a check that the channel comes back to its idle state |
| pzmatch | outside CI (`make pzmatch`): the CR network's admittance into vd against twice the CSA's effective feedback admittance, 50 kHz to 1 MHz, 0 to 1 uA of leakage, with the CSA's gain and Ctot/A |
| leakage | outside CI (benches/datasheet.toml): detector leakage from 0 to 1 uA at 800 ns, the idle levels, the CSA's linear limit and the 400 fC peak |
