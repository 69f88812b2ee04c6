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

With the nodesets and the check in place, ``signoff sim signoff/ledrion.toml baseline --corner tt
--samples 30`` converges in every sample of the 800 ns range (29 after true gmin stepping, one
after dynamic gmin stepping), with a baseline of 60.71 mV mean and 6.64 mV sigma (48.4 mV to
74.7 mV, schematic). The same run in the 200 ns range (``--at range=0``) converges in 28 samples
and voids samples 2 and 10, whose DC point falls back to a false state (see the failure notes).
``signoff sim signoff/ledrion.toml residual --corner tt --samples 10`` converges in every sample
and reads 0.0067 % to 0.060 % (schematic).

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

Results at the corners, on the schematic, from
``signoff sim signoff/ledrion.toml powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``:

=======  ======  =============  =======  =========
Corner   Range   DC point (mV)  dist_mv  settle_us
=======  ======  =============  =======  =========
tt       800 ns  60.07          0.0003   812
tt       200 ns  8.03           0.0097   629
ss_cold  800 ns  63.68          0.0026   813
ss_cold  200 ns  8.26           0.0006   635
ss_hot   800 ns  68.68          0.0190   820
ss_hot   200 ns  9.29           0.0031   644
ff_cold  800 ns  51.48          0.0024   802
ff_cold  200 ns  7.05           0.0005   598
ff_hot   800 ns  55.96          0.0761   801
ff_hot   200 ns  8.55           0.0076   620
=======  ======  =============  =======  =========

Under mismatch
--------------

``make powerup-mismatch`` runs the bench at tt for ten mismatch samples in both ranges
(``signoff sim -j 2 benches/powerup_mismatch.toml powerup --corner tt --samples 10``), outside CI.
One run, on the schematic:

======  =====================  =======  =========  =====================  =======  =========
Sample  DC point, 800 ns (mV)  dist_mv  settle_us  DC point, 200 ns (mV)  dist_mv  settle_us
======  =====================  =======  =========  =====================  =======  =========
1       57.84                  0.0003   812        5.68                   0.0009   627
2       57.83                  0.0003   812        failed
3       48.44                  0.0004   813        -4.09                  0.0004   627
4       74.68                  0.0003   813        22.07                  0.0006   628
5       55.57                  0.0003   810        4.90                   0.0022   625
6       51.74                  0.0004   810        1.27                   0.0010   625
7       57.75                  0.0004   811        6.33                   0.0005   625
8       60.69                  0.0003   810        10.00                  0.0020   625
9       65.93                  0.0004   812        13.87                  0.0005   627
10      56.91                  0.0003   813        4.02                   0.0018   627
======  =====================  =======  =========  =====================  =======  =========

Sample 2 failed in the 200 ns range: its DC point does not converge (every stepping method fails)
and the transient fallback leaves vref at 0.88 V and out 297 mV below it, so the start-state check
voids the run before the ramp. The same sample, powered up from zero with the check taken out
(a trial run, not a bench), settles to 6.1 mV above vref with 0.0008 mV of drift, a normal state.
The false state is the simulator's, not one that the channel reaches at power-up, but the row
stays unmeasured until the DC point of that sample converges.
