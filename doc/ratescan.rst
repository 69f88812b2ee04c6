Rate scan
=========

``make ratescan`` runs ``signoff sim benches/records.toml ratescan --corner tt``. It fits the
model to the transistor channel at tt (benches/channel_model.py), then drives the compiled model
with fixed-seed Poisson trains of 200 events at nominal rates of 1 kHz to 100 kHz, in both
ranges: one of 100 fC events, and one of charges spread evenly in log over 4 fC to 400 fC. Each
event is the bench's charge shape (a trapezoid current with 2 ns edges and 18 ns of area) from a
piecewise-linear current source into the bench detector's 270 pF, 2 ohm and 5 nH. It writes
doc/ratescan.csv and doc/ratescan.png (benches/records_plot.py).

A record of 200 events does not arrive at its nominal rate, so every figure is given at the
record's realised rate, the number of events less one over the time from the first event to the
last. The figures, each from the model (trim code 3, bench leakage):

- baseline shift: the output's average from the first event to the last, less the idle level;
- Campbell's shift r Q H(0): the realised rate times the train's mean charge times the
  transistors' DC transimpedance, which the model fit takes from a 10 nA step at the input
  (767.9 kohm at 800 ns and 101.8 kohm at 200 ns, tt);
- start level: the mean output where an event starts, less the idle level;
- peak loss: one less the ratio of an event's peak above its start level (within one and a half
  peaking times of its start) to the isolated pulse of the same charge, for the 5 % of events
  that lose most;
- piled: the share of events with a neighbour within one and a half peaking times.

The isolated 100 fC pulse peaks at 83.6 mV in the 800 ns range and 51.6 mV in the 200 ns range.
The model's DC transimpedance, from the same step, is the transistors' within 0.01 %. Figures
from the run of 2026-12-21 at tt (make ratescan, CSA core from its extracted layout):

======  ========  =======  =========  ========  ========  ========  ========  ==========  ======
Range   Train     Nominal  Realised   Mean      Baseline  Campbell  Start     Peak loss,  Piled
                  rate     rate       charge    shift     r Q H(0)  level     5 % worst
======  ========  =======  =========  ========  ========  ========  ========  ==========  ======
800 ns  100 fC      1 kHz    1.1 kHz  100.0 fC  0.085 mV  0.085 mV  0.410 mV     0.000 %   1.0 %
800 ns  4-400 fC    1 kHz    1.0 kHz   93.6 fC  0.073 mV  0.073 mV  0.101 mV     0.000 %   0.0 %
800 ns  100 fC      2 kHz    2.0 kHz  100.0 fC  0.151 mV  0.151 mV  0.120 mV     0.000 %   0.0 %
800 ns  4-400 fC    2 kHz    1.9 kHz   85.6 fC  0.128 mV  0.128 mV  0.001 mV     0.000 %   0.0 %
800 ns  100 fC      5 kHz    4.4 kHz  100.0 fC  0.336 mV  0.336 mV  0.016 mV     0.000 %   0.0 %
800 ns  4-400 fC    5 kHz    5.3 kHz   78.0 fC  0.314 mV  0.315 mV  0.157 mV     0.002 %   1.0 %
800 ns  100 fC     10 kHz   11.4 kHz  100.0 fC  0.879 mV  0.879 mV  2.108 mV     0.053 %   6.0 %
800 ns  4-400 fC   10 kHz    9.0 kHz   85.0 fC  0.591 mV  0.588 mV  0.675 mV     0.014 %   2.0 %
800 ns  100 fC     20 kHz   21.2 kHz  100.0 fC  1.625 mV  1.625 mV  2.062 mV     2.610 %   5.0 %
800 ns  4-400 fC   20 kHz   18.7 kHz   81.2 fC  1.171 mV  1.166 mV  0.723 mV     1.243 %   6.0 %
800 ns  100 fC     50 kHz   46.5 kHz  100.0 fC  3.568 mV  3.568 mV  2.323 mV     7.316 %   8.0 %
800 ns  4-400 fC   50 kHz   46.4 kHz   88.2 fC  3.137 mV  3.142 mV  4.145 mV     2.488 %  11.0 %
800 ns  100 fC    100 kHz  116.2 kHz  100.0 fC  8.925 mV  8.924 mV  8.412 mV    61.532 %  20.0 %
800 ns  4-400 fC  100 kHz   95.5 kHz   85.4 fC  6.288 mV  6.259 mV  6.086 mV    63.505 %  16.5 %
200 ns  100 fC      1 kHz    1.0 kHz  100.0 fC  0.010 mV  0.010 mV  0.000 mV     0.000 %   0.0 %
200 ns  4-400 fC    1 kHz    1.0 kHz   82.9 fC  0.009 mV  0.009 mV  0.000 mV     0.001 %   0.0 %
200 ns  100 fC      2 kHz    2.0 kHz  100.0 fC  0.020 mV  0.020 mV  0.002 mV     0.000 %   0.0 %
200 ns  4-400 fC    2 kHz    1.9 kHz   99.0 fC  0.019 mV  0.019 mV  0.024 mV     0.001 %   0.0 %
200 ns  100 fC      5 kHz    5.0 kHz  100.0 fC  0.051 mV  0.051 mV  0.085 mV     0.000 %   1.0 %
200 ns  4-400 fC    5 kHz    5.9 kHz   75.7 fC  0.045 mV  0.045 mV  0.000 mV     0.001 %   0.0 %
200 ns  100 fC     10 kHz   10.4 kHz  100.0 fC  0.106 mV  0.106 mV  0.012 mV     0.000 %   0.0 %
200 ns  4-400 fC   10 kHz   11.3 kHz   86.0 fC  0.099 mV  0.099 mV  0.014 mV     0.001 %   1.0 %
200 ns  100 fC     20 kHz   19.0 kHz  100.0 fC  0.194 mV  0.194 mV  0.008 mV     0.000 %   0.0 %
200 ns  4-400 fC   20 kHz   20.9 kHz   83.4 fC  0.176 mV  0.178 mV  0.003 mV     0.001 %   0.0 %
200 ns  100 fC     50 kHz   54.0 kHz  100.0 fC  0.550 mV  0.550 mV  0.122 mV     0.273 %   2.0 %
200 ns  4-400 fC   50 kHz   58.1 kHz   92.1 fC  0.547 mV  0.545 mV  0.183 mV     0.346 %   4.0 %
200 ns  100 fC    100 kHz   99.9 kHz  100.0 fC  1.017 mV  1.017 mV  1.353 mV     0.701 %   9.5 %
200 ns  4-400 fC  100 kHz   83.5 kHz   83.6 fC  0.707 mV  0.711 mV  0.392 mV     1.310 %   3.0 %
======  ========  =======  =========  ========  ========  ========  ========  ==========  ======

The channel is DC-coupled from the CSA to the output and its pole-zero cancellation leaves a
unipolar pulse, so the baseline shift is the realised rate times the mean charge times the DC
transimpedance. The model's shifts follow Campbell's figure within 0.4 % for the 100 fC trains and
within 1.2 % for the spread charges, where the mean over all 200 events is not exactly the mean of
the 199 pulses that fall inside the average. With 100 fC events the baseline shifts 8.92 mV at the
realised 116.2 kHz and 800 ns, which is 7.68 mV at an even 100 kHz, and 1.02 mV at 99.9 kHz and 200
ns. The typical event keeps its peak within 0.01 % up to 100 kHz. What the rate costs is pile-up.
At 116 kHz and 800 ns a fifth of the events have a neighbour within 1.2 us, and the worst 5 % of
events lose 62 % of their peak measured from where they start. At 200 ns the piled share is 3 % to
10 % near 100 kHz and the worst 5 % lose 0.7 % (100 fC) to 1.3 % (spread charges). For rates above
about 10 kHz the 200 ns range is the one to use.

The rate scan runs on the model only, because a 0.2 s record of the transistor channel would take
days. The model is linear, so it does not show any change of the feedback resistor's operating
point with the mean current (100 fC at 116 kHz adds 11.6 nA to the 100 nA of leakage that Mf
carries). The transistors' DC transimpedance from the 10 nA step agrees with their small-signal
transimpedance at 10 Hz within 0.1 % (767.9 kohm against 768.5 kohm at 800 ns), so the step
stands for the mean currents of this scan. The transistor channel's own shift was not simulated.

.. image:: ratescan.png
