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

Figures from the run of 2026-12-21 at tt on the present channel (range resistors of the 200 ns
peaking-time repair; CSA core from its extracted layout, the other leaves as schematics):

=======  ===========  ================================  ======================  ===================
Range    Source       ENC at 0 / 68 / 135 / 203 /       Least-squares line,     Local slope at
                      270 pF (e-)                       0 to 270 pF             270 pF
=======  ===========  ================================  ======================  ===================
800 ns   transistors  1273 / 1425 / 1735 / 2134 / 2566  1167 e- + 4.88 e-/pF    6.73 e-/pF
800 ns   model        1198 / 1362 / 1686 / 2099 / 2544  1091 e- + 5.08 e-/pF    6.80 e-/pF
200 ns   transistors  1586 / 2164 / 3048 / 3990 / 4877  1449 e- + 12.46 e-/pF   12.94 e-/pF
200 ns   model        1393 / 2046 / 2991 / 3969 / 4906  1269 e- + 13.26 e-/pF   13.78 e-/pF
=======  ===========  ================================  ======================  ===================

ENC does not grow in a straight line. The series noise, which grows with the capacitance at the
input, adds in quadrature to the parallel and shaper noise, which does not, so the curve bends up
from 0 pF. At 800 ns the transistors' line through the five points has a slope of 4.88 e-/pF,
but near 270 pF the curve rises at 6.7 e-/pF, so a straight line quoted as the ENC slope depends
strongly on the range it covers. The model's line over its whole sweep, 0 pF to 300 pF, is
1027 e- + 5.42 e-/pF at 800 ns and 1178 e- + 13.71 e-/pF at 200 ns, and the model's curve
departs from it by up to 14.3 % and 15.4 %.

The model reads within 2.8 % of the transistors from 135 pF to 270 pF in both ranges (0.6 %
over them at 270 pF in the 200 ns range, under them elsewhere), and 4.4 % to 12.1 % under them
at 0 pF and 68 pF, where
the CSA's own loop, far faster with a small detector, shapes its noise in a way that the model's
single series source does not follow. Its line therefore starts 7 % (800 ns) and 12 % (200 ns)
lower than the transistors' and rises a little more steeply, and its local slope at 270 pF is
1.0 % (800 ns) and 6.5 % (200 ns) above theirs.

Code 3 is not the trimmed code of every corner, so the 270 pF points differ a little from the
enc800 and enc200 rows of the sign-off run (which trim first and take the peak of 10 fC).

.. image:: encslope.png
