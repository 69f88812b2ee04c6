ENC against detector capacitance
================================

``make encslope`` runs ``signoff sim benches/records.toml encslope --corner tt``. It fits the
model to the transistor channel at tt (benches/channel_model.py), simulates the transistors at
0, 68, 135, 203 and 270 pF and sweeps the model from 0 pF to 300 pF in steps of 10 pF, in both
ranges. ENC is the integrated output noise from 1 kHz to 1 GHz over the peak per electron of a
100 fC pulse at the same capacitance, at trim code 3, with the bench detector's 100 nA of
leakage. The transistor points carry the drawn pair's gate resistance, as the ENC benches do. The
model's noise sources are fitted to the transistors' output noise at 0 pF and 270 pF, so 68, 135
and 203 pF are the points that check the model between them. The target writes doc/encslope.csv
and doc/encslope.png.

Each source gets the same two figures. The slope is the least-squares line through the five
capacitances from 0 pF to 270 pF. The local slope at 270 pF is the slope there of the parabola
through the three highest points, 135, 203 and 270 pF for the transistors and 260, 270 and
280 pF for the model's sweep.

Figures from the run of 2026-12-21 at tt (CSA core from its extracted layout, the other leaves
as schematics):

=======  ===========  ================================  ======================  ===================
Range    Source       ENC at 0 / 68 / 135 / 203 /       Least-squares line,     Local slope at
                      270 pF (e-)                       0 to 270 pF             270 pF
=======  ===========  ================================  ======================  ===================
800 ns   transistors  1253 / 1410 / 1729 / 2136 / 2576  1145 e- + 5.00 e-/pF    6.83 e-/pF
800 ns   model        1182 / 1350 / 1683 / 2104 / 2557  1073 e- + 5.19 e-/pF    6.91 e-/pF
200 ns   transistors  1511 / 2139 / 3071 / 4043 / 4984  1377 e- + 13.11 e-/pF   13.90 e-/pF
200 ns   model        1344 / 2050 / 3041 / 4054 / 5021  1228 e- + 13.86 e-/pF   14.20 e-/pF
=======  ===========  ================================  ======================  ===================

ENC does not grow in a straight line. The series noise, which grows with the capacitance at the
input, adds in quadrature to the parallel and shaper noise, which does not, so the curve bends up
from 0 pF. At 800 ns the transistors' line through the five points has a slope of 5.00 e-/pF,
but near 270 pF the curve rises at 6.8 e-/pF, so a straight line quoted as the ENC slope depends
strongly on the range it covers. The model's line over its whole sweep, 0 pF to 300 pF, is
1008 e- + 5.53 e-/pF at 800 ns and 1140 e- + 14.30 e-/pF at 200 ns, and the model's curve
departs from it by up to 14.7 % and 15.2 %.

The model reads within 2.7 % of the transistors from 135 pF to 270 pF in both ranges (0.3 %
and 0.8 % over them at 203 pF and 270 pF in the 200 ns range), and 4.2 % to 11.0 % under them at 0 pF and 68 pF, where
the CSA's own loop, far faster with a small detector, shapes its noise in a way that the model's
single series source does not follow. Its line therefore starts 6 % (800 ns) and 11 % (200 ns)
lower than the transistors' and rises a little more steeply, while its local slope at 270 pF
agrees with theirs within 2.2 %.

Code 3 is not the trimmed code of every corner, so the 270 pF points differ a little from the
enc800 and enc200 rows of the sign-off run (which trim first and take the peak of 10 fC).

.. image:: encslope.png
