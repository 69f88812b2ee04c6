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
