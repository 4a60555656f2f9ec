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
     - headroom bench at every corner (rows dc_headroom, dc_mismatch_tail), rows cmfb_stability and
       conversion_gain
   * - 5
     - Degeneration sized at slow_cold left the PMOS sources 80 mV at slow_hot, where the constant-gm
       bias draws 1.35 times the typical current, and the replica loop railed.
     - serious
     - Every DC rule is checked at all four corners, and the degeneration is sized at slow_hot.
     - headroom bench at slow_hot (rows dc_headroom, dc_mismatch_pmos), row bias_loop_stability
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
     - rows dc_mismatch_cg to dc_mismatch_cmfb_tail, lna_nf_mismatch and s11_mismatch. lna_nf_mismatch
       is missed at slow_hot and stays open in ``signoff/pending``
   * - 12
     - The start-up time stopped at the first entry into tolerance, so an overshoot to 140 % or a
       start-up device that never released still read 0.4 us.
     - serious
     - The figure runs to the last instant at which any of the three quantities is out of tolerance, and
       is the whole run length if any is out at the end of the run.
     - startup bench, row bias_startup, and the tests of ``settle`` in ``tests/test_figures.py``

Review of the first cut
-----------------------

The first transistor-level cut departed from the plan in three places: a resistor from vdd to out_p with
a trim capacitor in the balun, an amplifier-held replica for vcmi, and a reference that is not constant-gm
on this kit. These changes were then reviewed apart from their design: the plan and the netlists were
read, and the project's benches and separate decks were run at the corners and between them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The reference gives the most LNA current with fast devices when hot (1.28 times tt at ff, 85 C,
       1.08 V, against 0.78 at slow_hot), a point that none of the four corners holds. There vbp falls to
       0.19 V, and under mismatch the PMOS sources and the replica amplifier's output device leave their
       margins (mean less 3 sigma of -45 and -41 mV).
     - serious
     - None in this release. A temperature-flat LNA current, or degeneration and amplifier sizing at
       that point, is left to the corner work, and noise has little room for less degeneration.
     - rows dc_headroom_hot_low_supply, dc_hot_low_supply_mismatch_pmos and
       dc_hot_low_supply_mismatch_amp, open in ``signoff/pending``
   * - 14
     - The headroom bench built its list of margins with ngspice's ``compose``, which reads "191 -65.9"
       as a subtraction, so a negative margin could vanish from the least one.
     - serious
     - The margins are now filled into vectors element by element, and every rule is printed as its own
       figure with its own mismatch row.
     - headroom bench, rows dc_mismatch_cg to dc_mismatch_cmfb_tail
   * - 15
     - The baseband tail device was 42 mV out of saturation at slow_hot, and the vcmi amplifier's output
       device leaves saturation hot at the high supply. No row held either.
     - minor
     - The tail device is now 80u/0.2u, which leaves it 9 mV in saturation at slow_hot. The vcmi
       amplifier is not changed in this release.
     - rows dc_tail_device, dc_vcmi_amp, dc_vcmi_amp_hot (open) and vcmi_loop_stability
   * - 16
     - The resistor from vdd to out_p adds 0.6 mS of common-mode conductance on one output, so the
       peripheral network is no longer purely differential as the specification describes it.
     - minor
     - None in this release. Without it the CS needs about 10 more unit fingers to null the phase
       error, at a cost in current and noise. The departure is recorded for the owner of the
       specification.
     - lna bench at every corner (balance and noise rows)
