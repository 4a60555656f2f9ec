Design review
=============

The plan of the receiver was reviewed twice before the first circuit landed, by reviewers who had no part
in it and who saw only the specification and the plan. They worked by hand calculation and ran no
simulation. The table keeps each case that held for the plan, its fix, and the run that now covers it.
Row names are those of ``signoff/rxfe.toml`` and ``signoff/rxfe.limits.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CS side was 30 to 40 % wider than the CG side, so out_n carried 40 to 60 fF more than out_p.
       With a purely differential load the output ratio is the ratio of the node admittances, which gave
       0.7 to 1.6 dB of imbalance at every corner that no current ratio can correct.
     - serious
     - Equal NMOS and PMOS drain width on both outputs, with gate-off dummy fingers on the CG side, and
       matched MIM tuning capacitors that dwarf the residual difference.
     - lna bench, ``imbalance_db`` at every corner, row balun_imbalance
   * - 2
     - The CS sizing rule left out the Miller capacitance. At 20 dB of gain the CS gate saw about seven
       times C_gd, the CS current fell 18 % short and the phase error reached 8 to 11 deg at tt.
     - serious
     - A neutralizing capacitor equal to C_gd from out_p to the CS gate, the rule
       gm_CS C_in / (C_in + C_gs + 2 C_gd) = gm_CG + gmb_CG with C_in of at least 20 C_gs, and the CS
       finger count set by nulling the phase error at tt.
     - lna bench, ``phase_error_deg`` at tt, row balun_phase_error
   * - 3
     - The noise budget left out the load and PMOS terms and the T/290 scaling, and came to 4.5 to
       5.0 dB at slow_hot.
     - serious
     - Differential load near 1 kohm, CG and CS near gm/Id = 14, output common mode at 0.35 vdd so the
       PMOS sources carry more degeneration, and the budget counted at slow_hot.
     - lna bench, ``nf_db`` at slow_hot, row lna_nf
   * - 4
     - A supply divider for vcmi left the baseband tail 50 to 100 mV at the slow corners, and the
       baseband amplifier had no device that could hold its outputs at slow_hot.
     - serious
     - The CMFB sets the pair's tail current, vbb biases the CMFB amplifier only, and vcmi comes from a
       diode-connected copy of a pair device on a 0.2 V tail replica.
     - headroom bench at every corner (row dc_headroom), rows cmfb_stability and conversion_gain
   * - 5
     - Degeneration sized at slow_cold left the PMOS sources 80 mV at slow_hot, where the constant-gm
       bias draws 1.35 times the typical current, and the replica loop railed.
     - serious
     - Every DC rule is checked at all four corners, and the degeneration is sized at slow_hot.
     - headroom bench at slow_hot (row dc_headroom), row bias_loop_stability
   * - 6
     - The start-up time was taken against the run's own final current, so a reference that never
       started passed, and an early settled one gave a negative time.
     - serious
     - The deck records the started state from an operating point with a nodeset and measures against
       it. It prints 0 when already settled and the run length when never settled.
     - startup bench, row bias_startup, and the planted fault ``startup_disconnected``
   * - 7
     - CI came to 52 to 57 minutes on 2 cores, mostly from 120 offset transients.
     - serious
     - The offset samples are operating points with the LO static, and the chain bench prints how far
       the running LO moves the offset (``offset_lo_mv``). CI prints its elapsed time.
     - ``.ci/run`` prints ``CI elapsed``, and the README records it
   * - 8
     - The kit draws W and L once per instance, so at L = 0.13 um the CG/CS current match was about
       2.2 % sigma from L alone.
     - minor
     - Matched devices are split into separate instances, and the baseband pair is drawn at L = 0.4 um.
     - rows balun_phase_error and bb_offset
   * - 9
     - The offset budget used the typical gain and left out the load resistors, which reached 40.4 mV
       at 3 sigma.
     - minor
     - The offset is counted at fast_cold with the load term, and each rppd load is 8 um2 or more.
     - row bb_offset at fast_cold

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The balance rows take mean plus 3 sigma of absolute errors. A signed phase error centred on zero
       with a sigma of 2.2 deg misses 6 deg at 3 sigma, yet its absolute values read 5.7 deg, so the row
       tests about 2.6 sigma.
     - serious
     - The lna bench also prints the signed imbalance and phase error at 2.40, 2.44 and 2.48 GHz, and
       project rows hold each to +/-1.0 dB and +/-6 deg at 3 sigma about the mean.
     - rows balance_signed_imbalance_240 to balance_signed_phase_248
   * - 11
     - The replica never senses the real LNA outputs. Its mismatch against the LNA branches moves the
       output common mode by up to 120 mV at 3 sigma, more than the 100 mV saturation margin, and no
       row under mismatch would see it.
     - serious
     - The saturation margins must hold at 3 sigma of mismatch, and the replica is sized for that. The
       noise figure and S11 are also held over the 30 mismatch samples of the lna bench.
     - rows dc_headroom_mismatch, lna_nf_mismatch and s11_mismatch
   * - 12
     - The start-up time stopped at the first entry into tolerance, so an overshoot to 140 % or a
       start-up device that never released still read 0.4 us.
     - serious
     - The figure runs to the last instant at which any of the three quantities is out of tolerance, and
       is the whole run length if any is out at the end of the run.
     - startup bench, row bias_startup, and the tests of ``settle`` in ``tests/test_figures.py``
