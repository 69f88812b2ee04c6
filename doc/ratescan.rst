Rate scan
=========

``make ratescan`` runs ``signoff sim benches/records.toml ratescan --corner tt``: it fits the
model to the transistor channel at tt (benches/channel_model.py), then drives the compiled model
with fixed-seed Poisson trains of 200 events at 1 kHz to 100 kHz, in both ranges: one of 100 fC
events, and one of charges spread evenly in log over 4 fC to 400 fC. Each event is the bench's
charge shape (a trapezoid current with 2 ns edges and 18 ns of area) from a piecewise-linear
current source into the bench detector's 270 pF, 2 ohm and 5 nH. It writes doc/ratescan.csv and
doc/ratescan.png (benches/records_plot.py).

The figures, each from the model (trim code 3, bench leakage):

- baseline shift: the output's average from the first event to the last, less the idle level;
- start level: the mean output where an event starts, less the idle level;
- peak loss: one less the ratio of an event's peak above its start level (within one and a half
  peaking times of its start) to the isolated pulse of the same charge; the median over the
  events, and the 5 % of events that lose most;
- piled: the share of events with a neighbour within one and a half peaking times.

The isolated 100 fC pulse peaks at 83.4 mV after 811 ns in the 800 ns range. Figures from the
run of 2026-12-21 at tt:

========  ===========  =======  ==========  =========  ===========  ===========  =======
Range     Train        Rate     Baseline    Start      Peak loss,   Peak loss,   Piled
                                shift       level      median       5 % worst
========  ===========  =======  ==========  =========  ===========  ===========  =======
800 ns    100 fC         1 kHz    0.087 mV   0.409 mV     0.0001 %      0.003 %    1.0 %
800 ns    4-400 fC       1 kHz    0.075 mV   0.105 mV     0.0010 %      0.003 %    0.0 %
800 ns    100 fC         2 kHz    0.155 mV   0.134 mV     0.0003 %      0.003 %    0.0 %
800 ns    4-400 fC       2 kHz    0.132 mV   0.001 mV     0.0008 %      0.003 %    0.0 %
800 ns    100 fC         5 kHz    0.345 mV   0.022 mV     0.0004 %      0.002 %    0.0 %
800 ns    4-400 fC       5 kHz    0.323 mV   0.165 mV     0.0012 %      0.004 %    1.0 %
800 ns    100 fC        10 kHz    0.904 mV   2.129 mV     0.0005 %      0.094 %    6.0 %
800 ns    4-400 fC      10 kHz    0.607 mV   0.678 mV     0.0010 %      0.054 %    2.0 %
800 ns    100 fC        20 kHz    1.671 mV   2.123 mV     0.0006 %      3.080 %    5.0 %
800 ns    4-400 fC      20 kHz    1.204 mV   0.763 mV     0.0014 %      1.394 %    5.0 %
800 ns    100 fC        50 kHz    3.668 mV   2.438 mV     0.0007 %      7.757 %    8.0 %
800 ns    4-400 fC      50 kHz    3.225 mV   4.208 mV     0.0018 %      3.263 %   10.0 %
800 ns    100 fC       100 kHz    9.175 mV   8.650 mV     0.0067 %     60.859 %   19.0 %
800 ns    4-400 fC     100 kHz    6.465 mV   6.302 mV     0.0027 %     66.861 %   16.5 %
200 ns    100 fC         1 kHz    0.010 mV   0.000 mV    -0.0005 %      0.000 %    0.0 %
200 ns    4-400 fC       1 kHz    0.009 mV   0.000 mV    -0.0006 %      0.001 %    0.0 %
200 ns    100 fC         2 kHz    0.021 mV   0.003 mV    -0.0005 %      0.000 %    0.0 %
200 ns    4-400 fC       2 kHz    0.019 mV   0.024 mV    -0.0006 %      0.001 %    0.0 %
200 ns    100 fC         5 kHz    0.052 mV   0.087 mV    -0.0005 %      0.000 %    1.0 %
200 ns    4-400 fC       5 kHz    0.046 mV   0.001 mV    -0.0002 %      0.001 %    0.0 %
200 ns    100 fC        10 kHz    0.108 mV   0.016 mV    -0.0004 %      0.000 %    0.0 %
200 ns    4-400 fC      10 kHz    0.101 mV   0.016 mV    -0.0005 %      0.001 %    1.0 %
200 ns    100 fC        20 kHz    0.197 mV   0.013 mV    -0.0002 %      0.003 %    0.0 %
200 ns    4-400 fC      20 kHz    0.179 mV   0.005 mV    -0.0002 %      0.002 %    0.0 %
200 ns    100 fC        50 kHz    0.559 mV   0.140 mV    -0.0001 %      0.279 %    2.0 %
200 ns    4-400 fC      50 kHz    0.557 mV   0.200 mV    -0.0000 %      0.399 %    4.0 %
200 ns    100 fC       100 kHz    1.035 mV   1.372 mV    -0.0001 %      0.601 %    9.5 %
200 ns    4-400 fC     100 kHz    0.720 mV   0.398 mV    -0.0000 %      1.249 %    3.0 %
========  ===========  =======  ==========  =========  ===========  ===========  =======

The channel is DC-coupled from the CSA to the output and its pole-zero cancellation leaves a
unipolar pulse, so the baseline shift is the mean rate times the pulse's area: 9.2 mV at 100 kHz
with 100 fC events at 800 ns (the model's DC transimpedance, 0.77 mV per nA of mean current,
predicts 7.7 mV for the nominal rate; the 200 events of the record arrive at their own rate), and
1.0 mV at 200 ns. There is no undershoot to pull the
baseline down, and the typical event keeps its peak within 0.01 % up to 100 kHz. What the rate
costs is pile-up: at 100 kHz and 800 ns a fifth of the events have a neighbour within 1.2 us,
and the worst 5 % of events lose 61 % of their peak measured from where they start. At 200 ns
the piled share is 3 % to 10 % at 100 kHz and the worst 5 % lose 0.6 % (100 fC) to 1.2 % (spread
charges). For rates above about 10 kHz
the 200 ns range is the one to use.

The rate scan runs on the model only: a 0.2 s record of the transistor channel would take days.
The model is linear, so it does not show any change of the feedback resistor's operating point
with the mean current (100 fC at 100 kHz adds 10 nA to the 100 nA of leakage that Mf carries).

.. image:: ratescan.png
