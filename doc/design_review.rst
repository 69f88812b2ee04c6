Design review
=============

The channel plan was reviewed before any circuit existed, by reviewers who worked concrete cases
through it with hand calculations. A second review of the plan added two cases (rows 10 and 11).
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
     - Every integrator capacitor is 0.77 + 0.083 code of nominal, so half a step plus drift stays
       under 8 %.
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
     - Not fixed yet. The fix needs a second reference pin (the CSA reference apart from the
       shaper returns), which changes the channel's ports, and a two-channel cross-talk bench.
     - Not built: listed in the pending list
   * - 11
     - The residual and model-error figures have only an upper limit, so a negative (undershoot
       or low) error would pass.
     - Hides misses
     - Both figures are magnitudes, taken before any worst case is picked, and their tests use a
       known positive and a known negative error.
     - tests/test_residual.py; the model bench is not built yet
