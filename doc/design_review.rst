Design review
=============

The channel plan was reviewed before any circuit existed, by reviewers who worked concrete cases
through it with hand calculations. A second review of the plan added two cases (rows 10 and 11),
the review of the first channel's measurements added rows 12 to 19, and the review of the
finished channel added rows 20 to 31; row 32 is a fault found in the signed-off channel.
This table keeps each case, how much it matters, what was done about it, and the bench or run that
now covers it. A case whose covering run is not built yet says so, and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first Sallen-Key input (R1 and C1) loads the CR node directly. The CR stage then has a
       second time constant, the gain drops by a third and a long tail stays after 3 us.
     - Blocks the design
     - cr_pz drives the first Sallen-Key through its own unity-gain follower.
     - pulse and trim at tt; residual
   * - 2
     - The CSA's own pole (50 to 80 ns at 270 pF) was left out of the 200 ns timing, so the range
       peaks near 240 ns even at the lowest code.
     - Misses tpeak_200ns
     - The range banks are sized on the whole chain, CSA and amplifier poles included, so that tt
       lands on code 3.
     - trim at every corner
   * - 3
     - A trim span equal to the kit's RC spread leaves nothing for the CSA pole's spread or for
       the drift of res_high_po over temperature.
     - Misses the tpeak rows
     - Every integrator capacitor is 0.72 + 0.1 code of nominal (0.77 + 0.083 code at first, widened
       once the process spread at 200 ns was measured). The sign-off run on the drawn core reads
       188 ns to 210 ns and 750 ns to 840 ns (row 32).
     - trim at every corner
   * - 4
     - At 0 pF the CSA loop gain is much larger than at 270 pF and the folding node carries the
       large pair's drain capacitance: the phase margin falls to 37 to 50 degrees.
     - Misses csa_pm
     - Cc (4 pF) on the CSA output, the folded branches at 0.55 mA each and short folding
       cascodes, checked at ff_cold and 0 pF in both ranges.
     - csa_loop at 0 and 270 pF, both ranges, every corner
   * - 5
     - With a 3 us feedback time constant the residual moves by 0.12 % of the peak per 1 % of
       pole-zero error, and mismatch and the CR node's swing add to that error.
     - Misses residual
     - Rf near 1 Mohm at 100 mV (about 0.5 us for small signals at idle), five identical
       feedback units of 160 um2, each in its own n-well.
     - residual at every corner; residual_mismatch, 10 samples
   * - 6
     - A long PMOS Mf in a well on vdda has too little gate room at ss and -20 C: with body effect
       it conducts the leakage only once the CSA output is half a volt up.
     - Blocks the design
     - Mf and its copies sit in wells on the CSA output, vref is 1.3 V, and an on-chip replica
       sets vgf from a 0.5 uA sink. In the sign-off run's pulse bench vgf idles at 0.17 V
       (ss_cold) to 0.41 V (ff_hot) and Mf carries 100 nA with 108 mV to 132 mV across it.
     - pulse at ss_cold with the bench's 100 nA of leakage (vgf and Mf's voltage in its log)
   * - 7
     - Benches at a fixed trim code measure the wrong shaping at ss and ff, so ENC reads low or
       high without a miss, and the shaper loops never run at the trim extremes.
     - Hides misses
     - enc800, enc200 and residual find their own trim code at 27 C for their process; sk_loop
       runs both ranges at codes 0 and 7, csa_loop both ranges.
     - enc800, enc200, residual, sk_loop, csa_loop
   * - 8
     - The four Mf copies carry the leakage into Rd, so the output idles tens of mV above vref and
       moves with the range, eating the output swing.
     - Costs margin
     - Peaks are measured from the idle level; the buffer and the sampling switch are sized for
       vref to vref + 0.45 V; the idle level is printed.
     - inl800 and inl200 up to 400 fC; pulse (idle_mv)
   * - 9
     - The noise table left out the Mf copies and the follower and was given at 27 C only. At
       ss_hot the 2500 e- stretch row is not reached.
     - Hides a stretch miss
     - ENC is simulated at every corner with every device, and each ENC log lists its largest
       contributors.
     - enc800 and enc200 at every corner
   * - 10
     - In a multichannel chip vref is shared. The CR stage's Rd and the buffer's divider return
       signal current into vref, and the CSA's reference gate sees the resulting step, so a hit
       channel makes a false pulse in its neighbours. The same return closes a positive DC loop
       through the reference DAC's 1 kohm (found in csa_loop, see the failure notes).
     - Blocks a multichannel chip
     - The shaper's returns (Rd and the dividers of the gain-of-2.5 stage and the buffer) go to a
       pin of their own, vrefs, through a per-channel follower (ref_buf), so that neither vref
       nor the shared vrefs pin carries signal current. Mf and its copies sit on a gate line
       held on chip (800 kohm and 50 pF from the vgf pin). On the two-channel bench at tt the
       first channel read 0.28 % and the held gate line 0.146 % (schematic, signoff sim of
       xtalk); with the follower the sign-off run reads 0.0037 % at tt and 0.0075 % at ff_hot
       (drawn core).
     - xtalk at every corner (crosstalk row, at most 0.1 %); csa_loop; ref_loop
   * - 11
     - The residual and model-error figures have only an upper limit, so a negative (undershoot
       or low) error would pass.
     - Hides misses
     - Both figures are magnitudes, taken before any worst case is picked, and their tests use a
       known positive and a known negative error.
     - tests/test_residual.py; tests/test_modelfit.py (the model's peak error)
   * - 12
     - The 200 ns range loses half its gain and its noise is the shaper's. At 270 pF the CSA's
       rise (about 60 ns) is longer than the 200 ns shaper's time constants, so the CR node keeps
       47 mV of a 257 mV step at 400 fC, the gain is 0.36 mV/fC and enc_200ns reads 7024 e- at
       ff_hot.
     - Misses enc_200ns
     - A lighter load mirror bought phase margin at 0 pF, which paid for Cc 2 pF and two
       pole-zero copies (Cd = 2 Cf); the CR stage's follower has a gain of 2.5 and the buffer's
       gain is 2. The 20 ns aim is not reached: the rise is about 80 ns (10 % to 90 %) at 200 ns
       (see the failure notes).
     - enc200 and enc800 at every corner, whose logs print csa_rise_ns and post_csa_share_pct
   * - 13
     - sk_pm reads 43.6 degrees at ff_hot, 200 ns, code 0, where the first Sallen-Key stage
       drives the second's 1.65 kohm input.
     - Misses sk_pm
     - A range-switched nulling resistor: 4.9 kohm at 200 ns, 2.6 kohm at 800 ns (third
       recorded attempt).
     - sk_loop at every corner, both ranges, codes 0 and 7
   * - 14
     - The residual reads 1.14 % at ss_hot: the copies of Mf see the CR node's swing on their
       drains while Mf's drain sits at vref.
     - Misses residual
     - Met after the front-end changes of row 12 (0.66 % at ss_hot in the sign-off run on the
       drawn core). The cause is
       smaller but not removed: the copies' drains still swing with the CR node. At ss_hot and
       400 fC Mf's drain-source voltage peaks at 358 mV and the copies' at 212 mV, and both stay
       above 110 mV, in weak-inversion saturation, where the drain sets the current only through
       the (1 - exp(-Vds/UT)) term, about 1 % here (a one-off deck at ss_hot on the schematic,
       not kept). A drain node held at vref was not built, because every current conveyor
       worked through on paper adds the noise of its own bias currents at the CR node.
     - residual at every corner; residual_mismatch, 10 samples
   * - 15
     - The DC point needs true gmin stepping at tt and fails every method in some mismatch
       samples, and ngspice's transient fallback then starts the run in a false state, which a
       plain deck does not refuse.
     - Hides misses
     - Nodesets in the bench fixture; every deck checks its start state and quits with status 1
       outside its windows; the command benches refuse a log with failed stepping or the
       fallback. The 200 ns range's DC point converges in all 30 baseline mismatch samples of the
       present channel (doc/powerup.rst).
     - every bench; tests/test_spice.py on stored logs
   * - 16
     - A power-up row timed against the run's own final value passes a channel that powers up
       into a false state, and a baseline still drifting at the end counts as settled.
     - Hides misses
     - The power-up bench solves the DC point in the same run, prints the settled baseline's
       distance from it and the time to come within 1 mV of it, and fails on a drift over 0.2 mV
       in the last tenth of the record.
     - powerup at every corner, both ranges (powerup_dist and powerup_settle rows);
       make powerup-mismatch
   * - 17
     - Devices copied with m share one mismatch draw in ngspice, so the output buffer's m = 19
       and m = 20 devices hid their own spread.
     - Hides misses
     - Split into separate instances.
     - baseline_sigma (30 samples); residual_mismatch (10 samples)
   * - 18
     - The kit's MOS models have no gate resistance and the core is extracted with capacitance
       only, so the input pair's poly fingers add noise that no netlist shows.
     - Hides noise
     - Each side's gate resistance is computed from the drawn fingers (0.48 ohm, every finger
       contacted at both ends) and put in series with that side's gates in the ENC benches on
       the extracted core.
     - enc800 and enc200 (rg_in_ohm and rg_vref_ohm in their logs); tests/test_gate_resistance.py
   * - 19
     - The channel must work at the crossings that the specification's ranges allow, not only at
       the five sign-off corners.
     - Hides misses
     - Each block's shortest bench runs at three crossings outside CI.
     - make crossings, recorded in doc/crossings.rst
   * - 20
     - The 100 fC peak moves with the detector's leakage (-8.4 % at 10 nA and +4.1 % at 300 nA
       against 100 nA, 800 ns, tt): the CSA's effective feedback capacitance (1.28 pF at 100 nA,
       at 200 kHz) exceeds Cd/2, so the CR zero runs fast and leaves a tail with the CSA's own
       time constant.
     - Costs margin
     - Measured with the pole-zero bench: 0.15 pF of the excess is Ctot/A, 0.12 pF appears in
       the closed loop at 0 pF too, 0.04 pF is wiring. Cdt (0.875 pF of MIM) across Cd, and the
       vgf replica 875 times Mf's W/L so that Mf idles in saturation from 10 nA. The shift is
       0.45 % to 1.52 % at tt, ss_hot and ff_cold but 2.78 % at ss_cold and 2.75 % at ff_hot in
       the sign-off run, where the MIM-only Cd and the CSA's gain in the band move against each
       other; the row stands
       pending after three recorded attempts (see the failure notes).
     - leakshift at every corner (leakage_gain row, at most 2 % from 10 nA to 300 nA); pzmatch
       (outside CI) for the admittances
   * - 21
     - At ss_cold the CSA's o2-side folding cascode M4 sits 65 mV below Vdsat at idle, and no row
       sees it; the sinks keep 59 mV there and the load mirror 56 mV at ff_hot.
     - Costs margin
     - The load mirror's degeneration is 480 ohm instead of 730 ohm, which lifts o2; the CSA's
       new cascoded tail and the shaper amplifiers were sized against the same bench.
     - margins at every corner (saturation row, at least 50 mV, both ranges, 100 nA and 300 nA)
   * - 22
     - The rate scan's 9.2 mV of baseline shift at "100 kHz" is a record at 116.2 kHz through a
       model whose DC transimpedance is 2.8 % high and whose 3 us tail is 0.93 % against 0.57 %.
     - Hides a misfit
     - The model fit matches the transistors' DC transimpedance (from a +10 nA step) and their
       tail 3 us (800 ns) or 1 us (200 ns) after the peak; the rate scan prints each record's
       realised rate and Campbell's shift beside its own.
     - model at every corner (H(0) and tails printed); make ratescan (doc/ratescan.rst)
   * - 23
     - The ENC slope was a line through the model's points, whose 0 pF point lies 17 % under the
       transistors'.
     - Misstates a figure
     - Five transistor points in each range (0, 68, 135, 203 and 270 pF), their least-squares
       slope and the local slope at 270 pF, with the model's beside them.
     - make encslope (doc/encslope.rst)
   * - 24
     - The CSA's loop gain was named as the lever on Ctot/A from its 83 dB at 10 Hz, which would
       leave about 0.02 pF.
     - Misdirects the fix
     - Ctot/A measured: 0.15 pF at tt (the CSA's gain is about 2100 up to a pole near 320 kHz,
       1740 at 200 kHz), so it is a lever; raising it needs a folding cascode that holds the fold
       node, which the drawn core does not have.
     - pzmatch at tt and ff_hot (outside CI)
   * - 25
     - Setting Cd to twice the measured effective capacitance counts Mf's own capacitances
       twice, and a matching capacitor to ground moves the CR pole, not the zero.
     - Misdirects the fix
     - The CR network's transfer admittance into vd, with the copies at their own operating
       point, is compared with twice the CSA's effective feedback admittance; the trim Cdt sits
       across Cd and is not a whole unit of Cf.
     - pzmatch; enc200 and trim at every corner
   * - 26
     - A plain margins deck cannot name the devices of a drawn leaf, whose extraction renames
       them, so fixed probes void the run and skipped names pass.
     - Hides misses
     - The margins bench finds each device in the netlist that signoff simulates by its cell,
       gate and the two nets of its channel, in either order, and fails when one is missing.
     - margins; tests/test_margins.py on a small extracted-style netlist
   * - 27
     - A leakage row up to 1 uA fails on output swing whatever the pole-zero does: the idle
       level rises by about 0.77 mV per nA.
     - Sets the row's range
     - The row covers 10 nA to 300 nA; the shifts at 1 uA and the largest leakage at which 400 fC
       still fits are printed.
     - leakshift and leakfit at every corner
   * - 28
     - The planted circuit faults patch schematics; once cr_pz and sallen_key are drawn, the
       channel simulates their extraction and the patches no longer reach it.
     - Hides misses once the shaper is drawn
     - Not built yet: the shaper's leaves are still schematics, so the faults reach what is
       simulated. Each slip goes into both the schematic and the layout script when they are
       drawn.
     - the three [[fault]] entries of signoff/ledrion.toml, run in the sign-off run
   * - 29
     - The residual_mismatch row ran its ten samples at tt only, but ten samples at ss_hot read
       0.52 % to 1.24 %.
     - Misses residual
     - The pole-zero repair of row 20; the copied lock runs the row at tt and ss_hot.
     - residual_mismatch, ten samples at tt and at ss_hot
   * - 30
     - Supply ripple reaches the output at -9.0 dB at 1 MHz (800 ns) and -1.5 dB at 3 MHz
       (200 ns): the CSA's tail and every shaper amplifier carry it.
     - Blocks a multichannel chip
     - The CSA's tail cascoded in its own vdda well with its reference at the tail's drain
       voltage and its gate lines held to vdda (under 2.5 mV/V up to about 5 MHz); the shaper
       amplifiers mirrored (PMOS pair, NMOS mirror and output, Miller capacitors to vssa); the
       output buffer's output source held to vdda; the reference follower flipped. Each block's
       own path is now -29 dB to -62 dB, and a branch from vdda to the fold node f2 cancels the
       load mirror's path through the short folding cascode. The channel reads 18.0 dB (ff_cold)
       to 25.0 dB in the sign-off run, limited at the CSA output by the tail above 5 MHz and what
       is left of the mirror's path; the row stands pending after three recorded attempts on the
       tail (see the failure notes).
     - psrr at every corner (supply row, at least 30 dB from 10 kHz to 30 MHz, both ranges)
   * - 31
     - The supply row as first written could pass by construction (a clean source on a new
       supply pin) or fail for the tool's sake (a lone maximum met by a negative figure), and its
       named cause was a symptom.
     - Hides misses
     - The supply row is a positive rejection from an .ac run with the clock held, every supply
       pin on the fixture's vdda; vssa, vref and vrefs are printed with the rejection that the
       chip's reference DAC needs; the tail's movement is printed.
     - psrr; power
   * - 32
     - Peaking times counted from the charge's start read 10 ns long, hiding 176.7 ns at ff_cold.
     - Misses tpeak_200ns
     - Counted from the centroid; range resistors 12 % longer at 200 ns, 4 % at 800 ns.
     - trim; tests/test_bench.py
