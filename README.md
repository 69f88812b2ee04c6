# Ledrion

Ledrion is one readout channel for an avalanche photodiode on a CsI crystal of an electromagnetic
calorimeter: a charge-sensitive amplifier (CSA) with a MOS feedback resistor, a CR differentiator
with pole-zero cancellation, two Sallen-Key stages and an output buffer with the fifth pole ahead
of it, making a CR-RC^5 shaper that peaks 200 ns or 800 ns after the charge. It is built from the
SKY130 g5v0d10v5 devices, res_high_po and cap_mim_m3_1 at 3.3 V, and is meant as drop-in IP for a
multichannel chip. Its main figure is the equivalent noise charge (ENC) with a 270 pF detector.

```
            Cf 1 pF                                   range, trim[2:0]
          +--||--+                                          |
          +-[Mf]-+ vgf                                      v
 in ------| CSA  |-- vcsa --[ Cd, 4 Mf copies, Rd ]--vd--[x1]--[ SK1 ]--[ SK2 ]--[ R5 C5 ]--[ x4 ]-- out
 APD      |      |                                                                                 5 pF +
 270 pF   +------+                                                                               sampling switch
```

The detector's electrons are integrated on a 1 pF MIM capacitor. A PMOS MOS resistor (Mf) in its
own n-well on the CSA output discharges it with a time constant near 1 us, and four identical
copies of Mf across Cd = 4 pF in the CR stage cancel that pole, all on one gate voltage (vgf) set
by an on-chip replica. The CSA is a folded cascode with a PMOS input pair of 8 mm a side: bleeding
sinks carry 2.35 mA of each side's current, so the folded branches run at 0.55 mA and the output
resistance, and with it the open-loop gain, stays high. Range (200 ns or 800 ns) switches the
resistor banks, and a 3-bit trim code scales every integrator capacitor by 0.77 + 0.083 code.

## Pins

| Pin | Level | Function |
|---|---|---|
| in | vref | CSA input, to the APD cathode; electrons arrive here |
| out | vref + idle + up to 0.45 V | shaped pulse, drives 5 pF and a sampling switch |
| range | 0 or vdda | 0 selects 200 ns, 1 selects 800 ns |
| trim2, trim1, trim0 | 0 or vdda | capacitor trim code, 3 nominal |
| vref | 1.3 V | CSA reference and shaper baseline, from the chip's reference DAC (bypass 100 nF) |
| vgf | 0.17 V to 0.41 V | Mf gate; sink 0.5 uA from the pin, the on-chip replica sets the voltage |
| ibias | about 1 V | master bias, source 10 uA into the pin |
| vdda, vssa | 3.0 V to 3.6 V | supply |
