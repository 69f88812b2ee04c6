Design review
=============

The channel plan was reviewed before any circuit existed, by reviewers who worked concrete cases
through it with hand calculations. A second review of the plan added two cases (rows 10 and 11),
and the review of the first channel's measurements added rows 12 to 19.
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
       187 ns to 214 ns and 756 ns to 843 ns.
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
