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
  (699.6 kohm at 800 ns and 80.9 kohm at 200 ns, tt);
- start level: the mean output where an event starts, less the idle level;
- peak loss: one less the ratio of an event's peak above its start level (within one and a half
  peaking times of its start) to the isolated pulse of the same charge, for the 5 % of events
  that lose most;
- piled: the share of events with a neighbour within one and a half peaking times.

The isolated 100 fC pulse peaks at 93.5 mV, 815 ns after the charge's centroid, in the 800 ns
range and at 55.2 mV after 202 ns in the 200 ns range.
The model's DC transimpedance, from the same step, is the transistors' within 0.01 %. Figures
from the run of 2026-12-21 at tt on the present channel (make ratescan, CSA core from its
extracted layout):

======  ========  =======  =========  ========  ========  ========  =========  ==========  ======
Range   Train     Nominal  Realised   Mean      Baseline  Campbell  Start      Peak loss,  Piled
                  rate     rate       charge    shift     r Q H(0)  level      5 % worst
======  ========  =======  =========  ========  ========  ========  =========  ==========  ======
800 ns  100 fC      1 kHz    1.1 kHz  100.0 fC  0.077 mV  0.078 mV   0.456 mV     0.001 %   1.0 %
800 ns  4-400 fC    1 kHz    1.0 kHz   93.6 fC  0.066 mV  0.067 mV   0.074 mV     0.001 %   0.0 %
800 ns  100 fC      2 kHz    2.0 kHz  100.0 fC  0.137 mV  0.137 mV   0.022 mV     0.001 %   0.0 %
800 ns  4-400 fC    2 kHz    1.9 kHz   85.6 fC  0.117 mV  0.116 mV  -0.001 mV     0.001 %   0.0 %
800 ns  100 fC      5 kHz    4.4 kHz  100.0 fC  0.306 mV  0.306 mV  -0.016 mV     0.001 %   0.0 %
800 ns  4-400 fC    5 kHz    5.3 kHz   78.0 fC  0.287 mV  0.287 mV   0.121 mV     0.001 %   1.0 %
800 ns  100 fC     10 kHz   11.4 kHz  100.0 fC  0.801 mV  0.801 mV   2.158 mV     0.001 %   6.0 %
800 ns  4-400 fC   10 kHz    9.0 kHz   85.0 fC  0.538 mV  0.536 mV   0.704 mV     0.001 %   2.0 %
800 ns  100 fC     20 kHz   21.2 kHz  100.0 fC  1.480 mV  1.480 mV   1.893 mV     0.001 %   5.0 %
800 ns  4-400 fC   20 kHz   18.7 kHz   81.2 fC  1.067 mV  1.062 mV   0.467 mV     0.002 %   5.0 %
800 ns  100 fC     50 kHz   46.5 kHz  100.0 fC  3.251 mV  3.251 mV   1.800 mV     2.419 %   8.0 %
800 ns  4-400 fC   50 kHz   46.4 kHz   88.2 fC  2.858 mV  2.863 mV   4.148 mV     0.002 %  10.0 %
800 ns  100 fC    100 kHz  116.2 kHz  100.0 fC  8.131 mV  8.130 mV   7.709 mV    68.545 %  19.0 %
800 ns  4-400 fC  100 kHz   95.5 kHz   85.4 fC  5.729 mV  5.702 mV   5.228 mV    29.777 %  16.5 %
200 ns  100 fC      1 kHz    1.0 kHz  100.0 fC  0.008 mV  0.008 mV   0.000 mV     0.001 %   0.0 %
200 ns  4-400 fC    1 kHz    1.0 kHz   82.9 fC  0.007 mV  0.007 mV  -0.000 mV     0.001 %   0.0 %
200 ns  100 fC      2 kHz    2.0 kHz  100.0 fC  0.016 mV  0.016 mV  -0.002 mV     0.001 %   0.0 %
200 ns  4-400 fC    2 kHz    1.9 kHz   99.0 fC  0.015 mV  0.015 mV  -0.017 mV     0.001 %   0.0 %
200 ns  100 fC      5 kHz    5.0 kHz  100.0 fC  0.041 mV  0.041 mV   0.044 mV     0.001 %   1.0 %
200 ns  4-400 fC    5 kHz    5.9 kHz   75.7 fC  0.036 mV  0.036 mV  -0.000 mV     0.001 %   0.0 %
200 ns  100 fC     10 kHz   10.4 kHz  100.0 fC  0.084 mV  0.084 mV  -0.013 mV     0.001 %   0.0 %
200 ns  4-400 fC   10 kHz   11.3 kHz   86.0 fC  0.079 mV  0.079 mV   0.002 mV     0.001 %   1.0 %
200 ns  100 fC     20 kHz   19.0 kHz  100.0 fC  0.154 mV  0.154 mV  -0.010 mV     0.001 %   0.0 %
200 ns  4-400 fC   20 kHz   20.9 kHz   83.4 fC  0.139 mV  0.141 mV  -0.004 mV     0.001 %   0.0 %
200 ns  100 fC     50 kHz   54.0 kHz  100.0 fC  0.437 mV  0.437 mV  -0.023 mV     0.001 %   2.0 %
200 ns  4-400 fC   50 kHz   58.1 kHz   92.1 fC  0.435 mV  0.433 mV   0.056 mV     0.001 %   4.0 %
200 ns  100 fC    100 kHz   99.9 kHz  100.0 fC  0.808 mV  0.808 mV   1.117 mV     0.001 %   9.5 %
200 ns  4-400 fC  100 kHz   83.5 kHz   83.6 fC  0.562 mV  0.565 mV   0.246 mV     0.004 %   3.0 %
======  ========  =======  =========  ========  ========  ========  =========  ==========  ======

The channel is DC-coupled from the CSA to the output and its pole-zero cancellation leaves a
unipolar pulse, so the baseline shift is the realised rate times the mean charge times the DC
transimpedance. The model's shifts follow Campbell's figure within 0.4 % for the 100 fC trains and
within 1.2 % for the spread charges, where the mean over all 200 events is not exactly the mean of
the 199 pulses that fall inside the average. With 100 fC events the baseline shifts 8.13 mV at the
realised 116.2 kHz and 800 ns, which is 7.00 mV at an even 100 kHz, and 0.81 mV at 99.9 kHz and
200 ns. The typical event keeps its peak within 0.01 % up to 100 kHz. What the rate costs is
pile-up. At 116 kHz and 800 ns a fifth of the events have a neighbour within 1.2 us, and the worst
5 % of events lose 69 % of their peak measured from where they start. At 200 ns the piled share is
3 % to 10 % near 100 kHz and even the worst 5 % keep their peak within 0.01 %. For rates above
about 10 kHz the 200 ns range is the one to use.

The rate scan runs on the model only, because a 0.2 s record of the transistor channel would take
days. The model is linear, so it does not show any change of the feedback resistor's operating
point with the mean current (100 fC at 116 kHz adds 11.6 nA to the 100 nA of leakage that Mf
carries). On the channel before the pole-zero and supply repairs, the transistors' DC
transimpedance from the 10 nA step agreed with their small-signal transimpedance at 10 Hz within
0.1 % (767.9 kohm against 768.5 kohm at 800 ns); that comparison was not repeated on the present
channel. The transistor channel's own shift was not simulated.

.. image:: ratescan.png
