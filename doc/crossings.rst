Corner crossings
================

The five sign-off corners pair slow devices with a low supply and fast devices with a high one.
The specification's ranges also allow the crossings, where a block can fail although every corner
passes. Each block's shortest bench was run once at three of them, outside CI, with
``make crossings`` (``benches/crossings.toml``, which adds these corners to the channel's
configuration):

=====================  =======  ======  ======  ===============
Crossing               Process  Supply  Temp    res and cap
=====================  =======  ======  ======  ===============
x_ff_3v0_hot           ff       3.0 V   70 C    typical
x_ss_cold_rc_low       ss       3.0 V   -20 C   low
x_ff_cold_rc_high      ff       3.6 V   -20 C   high
=====================  =======  ======  ======  ===============

The CSA core is simulated from its extracted layout and the other leaves from their schematics,
at trim code 3 (the benches below do not search a trim code). The figures below are from one run
of each bench of 2026-12-21 on the present channel (range resistors of the 200 ns peaking-time
repair). Every bench ran and every figure met its row's limit; nothing had to be mended. The
thinnest case is the output buffer with fast devices at 3.0 V and 70 C (60.4 degrees).

==============================================  ===============  =================  ==================
Figure (row's limit)                            x_ff_3v0_hot     x_ss_cold_rc_low   x_ff_cold_rc_high
==============================================  ===============  =================  ==================
CSA phase margin, worst of 0/270 pF, both       65.1 deg         62.0 deg           61.6 deg
ranges (at least 55)
Follower and Sallen-Key margin, worst of both   80.5 deg         76.2 deg           69.9 deg
ranges, codes 0 and 7 (at least 55)
Output buffer margin (at least 55)              60.4 deg         61.3 deg           60.8 deg
Reference follower margin (at least 55)         84.3 deg         81.6 deg           95.6 deg
Gain at 100 fC, 800 ns, code 3 (0.3 to 1.2)     0.916 mV/fC      1.059 mV/fC        0.843 mV/fC
Peaking time at code 3 (not trimmed)            853 ns           619 ns             963 ns
Idle level above vref, 800 ns                   46.0 mV          36.4 mV            58.5 mV
Power-up distance from the DC point, worst      0.049 mV         0.0014 mV          0.0018 mV
range (at most 1)
Power-up settling time, worst range (at most    785 us           768 us             799 us
1000)
==============================================  ===============  =================  ==================

The peaking times are at code 3 and only show how far the trim has to reach: with passives low
and slow devices the chain runs fast, with passives high and fast devices slow, and the trim
search (found at 27 C for each process) is not part of these benches. Each bench's full output is
in build/crossings/ after a run.
