ENC against detector capacitance
================================

``make encslope`` runs ``signoff sim benches/records.toml encslope --corner tt``: it fits the
model to the transistor channel at tt (benches/channel_model.py), sweeps the detector
capacitance of the model from 0 pF to 300 pF in steps of 10 pF in both ranges, and simulates the
transistors at 0, 135 and 270 pF. ENC is the integrated output noise from 1 kHz to 1 GHz over the
peak per electron of a 100 fC pulse at the same capacitance, at trim code 3, with the bench
detector's 100 nA of leakage; the transistor points carry the drawn pair's gate resistance, as
the ENC benches do. The model's noise sources are fitted to the transistors' output noise at
0 pF and 270 pF, so 135 pF is the point that checks the model between them. It writes
doc/encslope.csv and doc/encslope.png.

Figures from the run of 2026-12-21 at tt (model and transistors, CSA core from its extracted
layout):

===========  ============================  ==============  =================  =================
Range        Straight line, 0 to 300 pF    Largest         Transistors,       Model,
             (model)                       departure from  0 / 135 / 270 pF   0 / 135 / 270 pF
                                           the line
===========  ============================  ==============  =================  =================
800 ns       1155 e- + 4.92 e-/pF          12.1 %          1384 / 1786 /      1313 / 1750 /
                                                           2535 e-            2536 e-
200 ns       1381 e- + 13.62 e-/pF         14.9 %          1780 / 3203 /      1623 / 3166 /
                                                           5076 e-            5097 e-
===========  ============================  ==============  =================  =================

ENC does not grow in a straight line: the series noise, which grows with the capacitance at the
input, adds in quadrature to the parallel and shaper noise, which does not, so the curve bends
up from 0 pF and the straight line misses it by up to 12 % (800 ns) and 15 % (200 ns). Between
135 pF and 270 pF the transistors give 5.5 e-/pF at 800 ns and 13.9 e-/pF at 200 ns. The model
reads 1 % under the transistors at 135 pF in both ranges, within 0.8 % at 270 pF, and 5 % to 9 %
under them at 0 pF, where the CSA's own loop, far faster with no detector, shapes its noise in a
way that the model's single series source does not follow.

Code 3 is not the trimmed code of every corner, so the 270 pF points differ a little from the
enc800 and enc200 rows of the sign-off run (which trim first and take the peak of 10 fC).

.. image:: encslope.png
