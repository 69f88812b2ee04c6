Power-up and the operating point
================================

The channel's DC point is hard for ngspice. At tt it converges only after dynamic gmin stepping
fails and true gmin stepping takes over, and where every stepping method fails ngspice takes the
end of a short transient as the operating point, which can be a false state. Three measures guard
every run:

- The bench fixture sets nodesets on vref, vrefs, in, out and vgf at their tt values, and each
  deck adds one on its CSA output (``xdut.csa`` in the closed channel, ``csa_out`` and ``csa_fb``
  or ``csa`` in the loop benches), from the fixture's ``csa_idle``. A nodeset on a node that does
  not exist is only a warning in ngspice ("Nodeset on non-existent node ... ignored"), so the
  command benches treat that line as an error.
- Every deck checks its start state after each transient, before any charge, and the AC loop
  benches and the noise run check the operating point before the sweep. The shared check
  (``benches/start_check.ctl``) quits ngspice with status 1 on a false state, which voids the run.
- The command benches refuse a log in which source stepping failed or the transient fallback ran.

Operating point under mismatch
------------------------------

With the nodesets and the check in place, every mismatch sample of the present channel converges
without the transient fallback in both ranges: the sign-off run's 30 baseline samples in the
800 ns range (77.1 mV mean, 3.87 mV sigma above vref) and its 10 residual samples, and
``signoff sim signoff/ledrion.toml baseline --corner tt --samples 30 --at range=0`` in the
200 ns range (2.6 mV to 17.1 mV, 3.86 mV sigma), with the CSA core from its extracted layout
and the other leaves schematic. No log of those runs shows failed source stepping or the
fallback. In the first channel, samples 2 and 10 of the 200 ns range fell back to a false state
(see the failure notes).

Start-state windows
-------------------

The windows hold at the five corners, in both ranges and at trim codes 0 and 7, and leave room
for tens of millivolts of change in the idle levels. At the corners the CSA output idles 107 mV
(ff_cold) to 132 mV (ss_hot) above vref, and out 7.1 mV to 9.3 mV above vref in the 200 ns range
and 51.5 mV to 68.7 mV in the 800 ns range (schematic, one run of the power bench at every
corner, range 0 and 1, codes 0 and 7). Under mismatch out ranges from 48 mV to 75 mV in the
800 ns range (30 samples) and from -4 mV to 23 mV in the 200 ns range (28 samples that converged).

============================  ================
Quantity                      Window
============================  ================
vref                          1.25 V to 1.35 V
CSA output above vref         60 mV to 190 mV
out above vref, 800 ns range  10 mV to 120 mV
out above vref, 200 ns range  -40 mV to 60 mV
============================  ================

The false states met so far lie far outside: vref at 0.77 V to 0.88 V, the CSA output 10 mV to
27 mV or 818 mV above vref, and out 278 mV to 480 mV below it.

Power-up bench
--------------

The ``powerup`` bench first solves the DC point with the nodesets and checks it. It then ramps
the supply, both reference DAC outputs (vref and vrefs), the 10 uA into ibias, the 0.5 uA drawn
from vgf and the control pins from zero in 10 us, and follows the channel for 1.5 ms with a
timestep of at most 0.5 us. The references settle through 1 kohm and 100 nF (100 us). The
sampling switch is held open in both runs, so that the transient ends in the same circuit as the
DC point. The bench prints the distance of the settled baseline (out minus vref, the mean of the
last tenth of the record) from the DC point's (``dist_mv``, at most 1 mV), the time for the
baseline to come within 1 mV of it for good (``settle_us``, at most 1000 us), and the drift across
the last tenth (``drift_mv``). It fails when that drift exceeds 0.2 mV. A run takes about 6 s of
CPU.

Results at the corners, from the sign-off run (``signoff run signoff/ledrion.toml``; the CSA
core from its extracted layout, the other leaves schematic):

=======  ======  =============  =======  =========
Corner   Range   DC point (mV)  dist_mv  settle_us
=======  ======  =============  =======  =========
tt       800 ns  76.95          0.0002   793
tt       200 ns  10.64          0.0000   594
ss_cold  800 ns  82.51          0.0019   798
ss_cold  200 ns  11.01          0.0003   603
ss_hot   800 ns  89.07          0.0097   804
ss_hot   200 ns  12.47          0.0017   608
ff_cold  800 ns  64.73          0.0015   777
ff_cold  200 ns  9.03           0.0002   576
ff_hot   800 ns  70.21          0.0398   779
ff_hot   200 ns  10.74          0.0068   581
=======  ======  =============  =======  =========

Under mismatch
--------------

``make powerup-mismatch`` runs the bench at tt for ten mismatch samples in both ranges
(``signoff sim -j 2 benches/powerup_mismatch.toml powerup --corner tt --samples 10``), outside CI.
One run, with the CSA core from its extracted layout and the other leaves schematic:

======  =====================  =======  =========  =====================  =======  =========
Sample  DC point, 800 ns (mV)  dist_mv  settle_us  DC point, 200 ns (mV)  dist_mv  settle_us
======  =====================  =======  =========  =====================  =======  =========
1       83.40                  0.0002   793        17.01                  0.0000   593
2       82.13                  0.0002   793        15.49                  0.0000   594
3       75.50                  0.0001   793        9.67                   0.0000   593
4       71.21                  0.0001   792        6.35                   0.0000   591
5       69.80                  0.0002   794        2.65                   0.0000   595
6       81.32                  0.0001   793        14.89                  0.0000   594
7       76.46                  0.0002   793        10.19                  0.0000   594
8       74.46                  0.0002   794        6.90                   0.0000   595
9       73.62                  0.0002   791        9.19                   0.0000   591
10      70.34                  0.0002   792        5.09                   0.0000   592
======  =====================  =======  =========  =====================  =======  =========

Every sample converged in both ranges. In the first channel, before the reference follower and
the other changes of the present one, sample 2 failed in the 200 ns range: its DC point did not
converge (every stepping method failed) and the transient fallback left vref at 0.88 V and out
297 mV below it, so the start-state check voided the run before the ramp. Powered up from zero
with the check taken out (a trial run, not a bench), that sample settled to 6.1 mV above vref, a
normal state: the false state was the simulator's.
