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
at trim code 3 (the benches below do not search a trim code). Every bench ran and every figure met
its row's limit; nothing had to be mended. The thinnest case is the second Sallen-Key stage in the
200 ns range at code 7 with fast devices and slow passives (56.5 degrees).

==============================================  ===============  =================  ==================
Figure (row's limit)                            x_ff_3v0_hot     x_ss_cold_rc_low   x_ff_cold_rc_high
==============================================  ===============  =================  ==================
CSA phase margin, worst of 0/270 pF, both       63.7 deg         60.8 deg           61.8 deg
ranges (at least 55)
Follower and Sallen-Key margin, worst of both   67.4 deg         62.1 deg           56.5 deg
ranges, codes 0 and 7 (at least 55)
Output buffer margin (at least 55)              64.1 deg         64.0 deg           64.3 deg
Reference follower margin (at least 55)         86.1 deg         80.1 deg           95.0 deg
Gain at 100 fC, 800 ns, code 3 (0.3 to 1.2)     0.815 mV/fC      0.935 mV/fC        0.779 mV/fC
Peaking time at code 3 (not trimmed)            857 ns           628 ns             961 ns
Idle level above vref, 800 ns                   81.5 mV          62.8 mV            84.8 mV
Power-up distance from the DC point, worst      0.048 mV         0.0015 mV          0.0018 mV
range (at most 1)
Power-up settling time, worst range (at most    792 us           775 us             799 us
1000)
==============================================  ===============  =================  ==================

The peaking times are at code 3 and only show how far the trim has to reach: with passives low
and slow devices the chain runs fast, with passives high and fast devices slow, and the trim
search (found at 27 C for each process) is not part of these benches. Each bench's full output is
in build/crossings/ after a run.
