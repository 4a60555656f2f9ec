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
     - None in the first release. The second release met these rows with eight replica units,
       3.4 kohm of degeneration per PMOS unit, a larger reference and a headroom limiter (row 20).
     - rows dc_headroom_hot_low_supply, dc_hot_low_supply_mismatch_pmos and
       dc_hot_low_supply_mismatch_amp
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
     - The tail device is now 80u/0.2u, which leaves it 9 mV in saturation at slow_hot. In the second
       release the vcmi amplifier compares 6/7 of the replica drain with 0.6 vdd.
     - rows dc_tail_device, dc_vcmi_amp, dc_vcmi_amp_hot and vcmi_loop_stability
   * - 16
     - The resistor from vdd to out_p adds 0.6 mS of common-mode conductance on one output, so the
       peripheral network is no longer purely differential as the specification describes it.
     - minor
     - Removed in the second release. Both designs were nulled at tt and simulated on the
       schematic with the LO static (lna bench, nominal). The design without the resistor has 8
       more CS units than the CG and 4 fewer PMOS units on out_p, and has 0.19 dB less NF at
       slow_hot at about the same balance, so it was kept:

       ============  ========  ======  =======  =========  ==========
       Variant       Corner    NF dB   S11 dB   Imb. dB    Phase deg
       ============  ========  ======  =======  =========  ==========
       resistor      tt        3.583   -17.25   0.179      1.18
       resistor      slow_hot  4.325   -15.71   0.131      0.55
       none (kept)   tt        3.420   -12.16   0.106      0.42
       none (kept)   slow_hot  4.131   -12.38   0.176      0.40
       ============  ========  ======  =======  =========  ==========

       These runs used the first release's reference. The resistor variant had a 1.13 kohm resistor, 12 PMOS units on out_p, 24 CS units and a
       38 fF trim. The resistor gives the better S11 and a stiffer output common mode.
     - lna bench at every corner (balance and noise rows)

Second release
--------------

The first release was read device by device, the plan was revised, and a reviewer who had no part in
it read the revised plan. The cases below are those that the second release had to close. Each is
covered by a row of ``signoff/rxfe.toml`` or ``signoff/lna.toml`` that now runs on the extracted
lna_balun and bias_gen at every corner, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - NF without room: 4.455 dB at slow_hot on the schematic against 4.5 dB, 8 of 30 mismatch samples
       above 4.5 dB, and the drawn core adds wiring capacitance to every node.
     - serious
     - One 10 um finger per unit, 24 CG and 32 CS units, C_in of 5.4 pF, no resistor from vdd to
       out_p, and a reference that gives more current with slow devices. The schematic came to
       4.00 dB at slow_hot before the core was drawn (worst of 30 samples 4.16 dB), and the extracted
       core to 4.19 dB (worst of 30 samples 4.32 dB) in the CI run of the second release.
     - rows lna_nf and lna_nf_mismatch at every corner, and lna_nf of ``signoff/lna.toml`` on the
       drawn balun
   * - 18
     - DC rules under mismatch and at the crossings: -6.6 mV at slow_hot, -45 and -42 mV with fast
       devices at 85 C and 1.08 V, and passives of the other extreme never run.
     - serious
     - Eight replica units, a reference of four times the area at L = 0.5 um, a headroom limiter
       that takes current out of the vbn diode where vbp or the replica PMOS source runs low, and a
       vcmi amplifier that senses 6/7 of the replica drain. Every crossing was run once (see
       Crossings below).
     - the dc rows, including dc_hot_low_supply_mismatch_pmos, dc_hot_low_supply_mismatch_amp and
       dc_vcmi_amp_hot
   * - 19
     - Degeneration lever: inside the DC rules with fast devices hot, more degeneration is worth
       under 0.1 dB, and vbp near 0.1 V breaks the PMOS and amplifier rules there.
     - serious
     - At the second release's sizes, widening the PMOS sources by 25 % cost 0.06 dB of NF at slow_hot
       for 11 mV of PMOS margin, because their drain capacitance loads the tank, while lowering the
       degeneration from 4.2 to 3.4 kohm per unit cost 0.12 dB for about 60 mV. The lower
       degeneration was kept, and the noise budget was carried by gm.
     - row lna_nf at slow_hot with the dc_hot_low_supply rows met
   * - 20
     - Device probes on drawn cells: extraction renumbers devices, so the headroom bench's device
       probes would void every run on the drawn core.
     - serious
     - The headroom rules of the drawn cells take node voltages and each saturation voltage from a
       one-device copy in the bench, held at the real device's terminal voltages by controlled
       sources. On the schematic the copies gave exactly the margins of the device probes at
       slow_hot. Node probes and loop breaks on inner nets keep working, because inner nets keep
       their schematic names.
     - headroom, bias_loop and startup on the extracted core at every corner
   * - 21
     - The resistor from vdd to out_p (row 16).
     - minor
     - Removed, with both variants recorded in row 16.
     - lna bench at every corner
   * - 22
     - ``make sim`` printed nothing for 151 s.
     - minor
     - It says what it runs and how long it takes before it starts, and the chain settles for 50 ns
       instead of 200 ns, which moved cg_db by under 0.001 dB at tt, slow_hot and fast_cold.
     - ``make sim``
   * - 23
     - CI time and tank tuning on the drawn core: one device per finger made the tt chain transient
       about seven times slower, and the drawn core's wiring detuned the output tank.
     - serious
     - The fingers of each schematic instance are merged into multiplied devices before simulation,
       which keeps every capacitor and each instance's own mismatch draw. The tank is re-centred on
       the extracted core with a 9 nH coil and six tuning units a side.
     - CI timed on the drawn core (710 s on 8 cores, README), rows conversion_gain,
       balun_imbalance, balun_phase_error and the balance rows

Crossings
~~~~~~~~~

Each block's shortest benches were run once, outside CI, on the schematic of the merged LNA and bias
generator before the core was drawn (lna bench and chain with no mismatch, headroom with 30 samples),
at eight crossings: fast devices with bcs passives at 85 C and 1.08 V, slow devices with wcs passives
at -40 C and 1.32 V, slow devices with bcs passives at 85 C and at -40 C (1.08 V), fast devices with
wcs passives at -40 C (1.32 V) and at 85 C (1.08 V), and typical devices with wcs and with bcs passives.
No block stopped working and no row was missed. The thinnest figures were:

========================================  ==============================  =================
Crossing                                  Figure                          Value
========================================  ==============================  =================
ss, bcs, 85 C, 1.08 V                     baseband tail device, nominal   0.67 mV
ss, bcs, 85 C, 1.08 V                     replica amplifier, 3 sigma      11.6 mV
ff, wcs, 85 C, 1.32 V                     vcmi amplifier, nominal         11.7 mV
ff, wcs, 85 C, 1.08 V                     LNA PMOS sources, 3 sigma       21.1 mV
ss, bcs, 85 C, 1.08 V                     lna_nf                          4.006 dB
ff, wcs, -40 C, 1.32 V                    cmfb_stability                  54.6 deg
ss, bcs, 85 C, 1.08 V                     conversion gain                 28.04 dB
========================================  ==============================  =================

Because the DC margins are least with passives of the other extreme, the project adds two corners
of its own, slow_hot_bcs (ss, bcs, 85 C, 1.08 V) and fast_hot_wcs (ff, wcs, 85 C, 1.08 V), runs
every row without a corner list there, and holds the DC rules under mismatch there (rows 24 and 25).

Review of the second release's changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two changes of the architecture, the balun without the resistor from vdd to out_p and the bias
generator with its larger reference, headroom limiter and vcmi sense divider, were reviewed by a
reviewer who had no part in them and who read the specification, the plan and the schematics, then
ran the project's benches on the merged schematic. The reviewer found no stuck state, no start-up
failure and no loop instability in either change, and reported four faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The vcmi amplifier's M22 leaves saturation with fast devices and wcs passives at 85 C and
       1.32 V: 11.7 mV nominal and -17 mV at mean less 3 sigma. Its margin is about vcmi less the
       sense reference plus a threshold, whatever its width, and wcs passives lower vcmi.
     - serious
     - The amplifier now compares 5/7 of the replica drain with 0.5 vdd instead of 6/7 with 0.6 vdd,
       which gives 47.9 mV at mean less 3 sigma there in the CI run of the second release. The lower reference left the amplifier's
       tail device 13.5 mV with slow devices and bcs passives hot, so the input pair is 16 um wide
       for a lower Vgs, and the vcmi loop's capacitor grew from 1.4 to 2.4 pF to keep its phase
       margin (55.8 deg at fast_cold).
     - row dc_vcmi_amp_hot, now with 30 samples and the fast_hot_wcs corner, and
       vcmi_loop_stability
   * - 25
     - The baseband tail device M9 leaves saturation under mismatch: mean less 3 sigma of -9.7 mV at
       slow_hot and -20.7 mV with ss devices and bcs passives at 85 C. No row held the rule under
       mismatch, and the first release had the same fault.
     - serious
     - M9 is 240u/0.2u instead of 80u/0.2u. At 160u it still missed by 0.8 mV with slow devices and
       bcs passives hot; at 240u it keeps 10.0 mV there at mean less 3 sigma in the CI run of the
       second release. The CMFB phase margin at fast_cold is 52.2 deg. The third release splits it
       into two 120u/0.2u devices, one a side (row 33).
     - row dc_mismatch_tail_device at every corner, the two crossing corners included
   * - 26
     - The LNA output common mode sits 17 to 47 mV below 0.35 vdd, because the replica has eight
       PMOS to eight NMOS units while the core has 52 to 56, and the CG and CS units carry 65 and
       68 uA against the PMOS units' 72 uA.
     - minor
     - None. Every DC rule holds under mismatch at the corners and crossing corners, and the cost is
       CG margin, which is least at slow_hot_bcs (53.4 mV at mean less 3 sigma in the CI run of the
       second release).
     - row dc_mismatch_cg
   * - 27
     - The output tank of the merged schematic peaked at 2.195 GHz, and its 27 fF of tuning a side
       could not re-centre it, least of all after extraction.
     - minor
     - Done with the drawn core (row 23): a 9 nH coil and six tuning units a side centre it at 2.43
       to 2.45 GHz on the extracted core.
     - rows conversion_gain and balun_imbalance

Third release
-------------

The third release adds the Python model and its benches, the noise-measure tool and the datasheet.
The review of the revised plan left five cases for it. Each is covered by the run or test named here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The cascade bench's static-phase gain estimate was 4 dB below the chain transient at slow_hot,
       because the voltage-mode mixer holds its IF on the baseband input capacitance, which a 2/pi
       square-wave factor ignores. A model built on the same factor would miss model_agreement.
     - minor
     - The mixer block is driven by the LNA's own differential Norton equivalent, and its factor is the
       IF with the LO running over the LNA output that the same drive gives with the LO static. The
       model and the cascade estimate both use it. Before the release, on the extracted core, the model
       was 0.27 dB from the chain at tt and 0.18 dB at slow_hot, and the cascade estimate 0.26 and
       0.18 dB (``signoff sim`` runs of the model bench). In the CI run of commit 1c9b942, with the
       baseband tail split as in row 33, the model was within 0.27 dB of the chain and the cascade estimate
       within 0.26 dB at every corner.
     - rows model_agreement and cascade_agreement at every corner
   * - 29
     - The noise-measure deck holds the core without L_in, so the CG current would return through the
       rfin port's 50 ohm. Placed that way on the extracted core at tt, the CG carried 0.899 mA against
       1.563 mA, the output common mode rose from 0.381 to 0.605 V, and M_min read 0.872 against 0.837.
     - serious
     - Each DC path of the ports is a copy of its coil behind 1 H, open at 2.4 GHz, and each port sits
       behind 1 F. The run fails when the CG current, the CS current or the output common mode is more
       than 1 % from the core with its coils. The worst difference is 0.21 % (fast_cold).
     - ``noise_measure`` bench of ``signoff/lna.toml`` at every corner, and the
       ``test_operating_point_*`` tests of ``tests/test_noise_measure.py``
   * - 30
     - Every circuit fault was aimed at the short benches, so none moved a figure of the model.
     - minor
     - The planted fault ``baseband_coupling_slip`` enters the baseband input coupling capacitors at
       5 um a side instead of 50 um, which takes the model's conversion gain from 28.5 to 12.8 dB at
       tt. A baseband load drawn at a tenth of its length was tried first and is not enough: the CMFB
       raises the tail current and the model still gives 19.5 dB.
     - row model_conversion_gain, named in the fault's ``fails``
   * - 31
     - The three-port example of section 3.4 of the reference dissertation does not give its printed
       eigenvalue from its rounded Y and Cy (0.601 against 0.566). Only its printed characteristic
       matrix does.
     - minor
     - The printed matrix is tested against its printed eigenvalues to one unit of the last digit. The
       rounded Y and Cy are tested with a tolerance of 0.107, the worst case of half a unit in the
       fourth decimal of every printed entry.
     - ``test_printed_characteristic_matrix_gives_the_printed_eigenvalues`` and
       ``test_rounded_y_and_cy_give_the_printed_measure_within_their_rounding``
   * - 32
     - Table 2.1 of the same dissertation is not self-consistent: its gm and capacitances give an f_T of
       332 GHz, not 315, and an f_max of 479 GHz without gds, not 378.
     - minor
     - The single-transistor test derives omega_T and U from gm, the capacitances and Rg with gds = 0,
       and checks the tool against the closed form of the minimum noise measure at 2.44, 20, 140 and
       300 GHz.
     - ``test_table_21_does_not_give_its_own_ft_and_fmax`` and
       ``test_single_transistor_matches_the_closed_form``

Review of the third release's change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The baseband amplifier's shared tail was split into two 120u/0.2u devices, one under each side of the
pair, with 445 ohm of rppd between the two sources, to bring the in-band IIP3 to its stretch limit
(see ``doc/failures.rst``). A reviewer who had no part in the change read the specification, the plan,
the change and its runs, then ran headroom at fast_hot_wcs and offset at slow_cold with 30 samples each,
and one operating-point deck of its own. No row failed. The reviewer found no stuck state, no loop
change and no DC fault, and reported one fault.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The model's offset left out the two tail devices, whose current mismatch now reaches the outputs
       through the degeneration. It gave 3.41 mV of sigma at fast_cold against 6.91 mV from 30 samples
       of the offset bench (6.44 mV at slow_cold). Each tail device at gm/Id 19 gives about 1.8 % of
       current sigma.
     - minor
     - The cascade deck records the pair's and a tail device's gm/Id, the tail current and the
       transimpedance from a tail node to the output, and the model adds each tail device's current
       mismatch through it. The pair's current-factor term now follows the degenerated gain. The model
       gives 5.85 mV at fast_cold (``signoff sim`` run of model_blocks).
     - ``test_offset_of_two_tail_devices_adds_their_current_through_the_transimpedance``, and the
       model's ``offset_sigma_mv`` beside bb_offset in the datasheet

Fourth release
--------------

The fourth release gives the LO buffer a supply and ground of its own, decouples every supply on chip,
puts the package model into every bench that instantiates rxfe, repairs the replica, the baseband tail
and the finger merge, and draws lo_buffer, mixer and bb_amp. The review of the third release left the
cases below for it, each under its own heading with the run or test that covers it. Figures named
"design run" come from ``signoff sim`` of one bench at the corner named, on the extracted cells, while
the change was made. The figures of the landing are in the README and the datasheet.

Shared supplies
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With one bond wire (1 nH, 0.2 ohm) on vdd and on vss at tt, the LO buffer's current pulses
       bounced both by 70 to 80 mV at 4.88 GHz, the second LO harmonic reached -23.4 dBm at the
       antenna and the conversion gain fell from 23.68 to 20.32 dB.
     - serious
     - lo_buffer runs from vdd_lo and vss_lo, ports of rxfe of their own, with 15.4 pF of PMOS
       capacitors straight across them and 9.2 pF behind 9.2 ohm of rppd. A 6.7 pF MIM decouples vdd
       to vss beside the LNA core. ``spice/package.spice`` puts the bond wires of the package table
       into every bench that instantiates rxfe and into the model's block decks. Two 4.2 pF MIMs in
       lo_buffer from vss to both LO rails return the mixer switches' LO current on chip (see the
       review of the supply split below).
     - every bench with the package, rows conversion_gain and lo_leakage at every corner

Replica ratio and common mode after the repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The LNA held 56 NMOS against 52 PMOS units and the replica 8 against 8, so out_p and out_n sat
       26 to 54 mV below the replica drain (-45.3 mV at tt in the headroom design run). A replica of
       unit counts alone would still miss by 6 to 13 mV, because L_in's DC resistance lowers the CG
       current by about 58 uA.
     - serious, and minor for the common mode after the repair
     - The replica is a quarter of the LNA's unit counts, 13 PMOS, 8 CS and 6 CG units, with the CG
       units on 8.2 ohm of rppd, a quarter-scale copy of L_in's 2.04 ohm. The headroom design runs
       gave cm_error_mv of -6.28, 1.31, -6.69, -7.06, 3.15 and -1.84 mV at the six corners.
     - row lna_cm_error at every corner

Split baseband tail
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The split tail put the tail devices' noise and mismatch into the differential output. The
       two tail devices gave 20 % and the resistor between them 18 % of the amplifier's own output
       noise, and the 3-sigma offset rose from 16.4 to 21.8 mV.
     - serious
     - One tail of 240/0.2 um with 222 ohm of rppd in each source, kept after the comparison below.
       vcmi rises to 0.78 V at tt to give the tail back its margin.
     - rows bb_offset, cascade_nf and iip3, and the comparison below

Both designs ran with every cell from its schematic, so that only the tail differed.

=====================================  ======================  =================  ===================
Figure                                 Bench, corner           Split tail         One tail, resistor
                                                                                  in each source
=====================================  ======================  =================  ===================
Baseband midband gain                  model blocks, tt        4.91 dB            4.38 dB
Amplifier's own output noise, 20 MHz   .noise, tt              10.5 nV/rtHz       8.9 nV/rtHz
Same, at slow_hot_bcs                  .noise                  10.3 nV/rtHz       9.1 nV/rtHz
Tail devices' share of that noise      .noise, tt              28 %               0 %
Offset, 3 sigma of 30 samples          offset, fast_cold       22.8 mV            9.0 mV
Model in-band IIP3                     model, tt               -8.16 dBm          -7.64 dBm
Tail device margin, nominal / 3 sigma  headroom, slow_hot_bcs  29.8 / 12.5 mV     24.5 / 1.4 mV
=====================================  ======================  =================  ===================

The single tail gives 2.5 times less offset, less noise and a higher IIP3 for 0.5 dB of gain. The
split tail's offset came mostly from the two tail devices' draw of L. The single tail's margin at
slow_hot_bcs was restored by the higher vcmi (36.7 mV nominal and 15.5 mV at 3 sigma of 30 samples on
the extracted amplifier).

Mismatch draws of the merged fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``layout/merge_fingers.py`` joined fingers by geometry, so the CS's 32 fingers became 8 devices
       with 8 mismatch draws against the schematic's 4 instances, and the end fingers of each instance
       made a line of their own.
     - serious
     - The merge gives each schematic instance one device line with its finger count as m and the
       mean junction geometry of its fingers, which keeps every area and perimeter. lna_balun now
       merges into 30 lines for 28 schematic devices and two end-dummy lines, bias_gen into 70, and
       the run fails when an instance's finger count differs from the extraction's.
     - ``test_unequal_end_fingers_still_give_one_device_per_instance``,
       ``test_finger_count_against_the_schematic_fails``, rows balun_imbalance and balun_phase_error

NF against its limit
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At slow_hot the NF sat 0.33 dB below its limit on ideal supplies, with 8.3 of 24 mW used. A
       package or a real coil can take that room.
     - minor
     - Not reached. The shorter gate rails of bb_amp gave 4.229 dB at slow_hot in a design run, and
       three attempts on the bias failed against the replica amplifier's DC rule. The LO return MIMs
       then resonated with the LO bond wires near the band and took the NF to 4.366 dB at
       slow_hot_bcs in the CI run, which 9.6 pF MIMs in a taller LO buffer would undo
       (``doc/failures.rst``, Noise room).
     - row lna_nf_room (at most 4.2 dB), open in ``signoff/pending``, and row lna_nf

Provenance of the documents
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The datasheet said that later commits change only documents while they changed benches and the
       model, ``doc/linearity.rst`` recorded a run on an uncommitted tree, and the README called the
       extracted core schematic.
     - minor
     - The README and the datasheet are written from the CI run of this landing, and both mark each
       figure extracted, schematic or model with the same word, taken from the cells that each bench
       simulated. ``make linearity`` was run again on a committed tree.
     - the README's results table, ``doc/datasheet.rst`` and ``doc/linearity.rst``

Odd LO harmonics
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The nominal circuit and the bench's complementary LO are symmetric, so the LO fundamental and
       third harmonic at rfin came out near -201 dBm, numerical zero, while five mismatch samples
       gave -77.9 dBm at f_LO.
     - minor
     - The row lo_leakage takes the largest of all four harmonics at every corner. With the mixer
       and the LO buffer drawn, the odd ones are no longer zero in the nominal circuit (-74.6 dBm at
       f_LO at tt). ``make leakage`` takes all four from five fixed-seed mismatch samples at tt.
     - row lo_leakage, ``doc/leakage.rst``

The LO supply loop
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The vdd_lo and vss_lo bond wires sit in series around the decoupling, a loop of 2 nH and
       0.4 ohm that resonates at 712 MHz with 25 pF, with a Q of 22.
     - minor
     - 9.2 pF of the 24.6 pF sit behind 9.2 ohm of rppd, near the loop's 8.9 ohm. The fresh review
       below computed a Q of 3.4 at 729 MHz, and an LO start settles within 1 mV in 3.7 ns against
       17.6 ns undamped.
     - the chain's and the emission bench's ``vdd_lo_ripple_mv`` at every corner, row lo_leakage

Review of the supply split
~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply split, the decoupling and the package were read by a reviewer who had no part in them,
with the architecture and the change, before the LO buffer's layout was finished. The reviewer ran
the chain at tt, fast_cold and slow_hot, hand decks of the LO domain and of the emission at three
step limits, and a one-device deck of the PMOS capacitor's leakage. Both faults below were shown by
runs. The supply loop, the bench wiring of the package, the IR drops and the decoupling's leakage
(0.42 uA for the 25 pF at fast_hot_wcs) were found sound. The odd harmonics under mismatch, the model
bench and the loop benches under the package were not checked by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - lo_leakage failed at every corner run, by 2 to 12 dB, at 4 f_LO (-51.6 dBm at tt, -48.1 dBm
       at fast_cold), through the vss bond wire. With an ideal vss bond wire it fell to -66.4 dBm.
     - serious
     - Two equal MIM capacitors in lo_buffer from the chip's vss to both LO rails return the
       switches' LO common-mode current on chip (``doc/failures.rst``).
     - row lo_leakage at every corner
   * - The chain's 10 ps step limit read 4 f_LO 3.7 dB high and 2 f_LO 15.7 dB low at tt.
     - serious for the figure
     - The emission bench, with no tone and a 2 ps step limit, judges lo_leakage.
     - the emission bench's convergence runs in ``doc/failures.rst``

Start-up time in the documents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The results tables gave bias_startup without its definition or supply ramp, so it read as
       the bias settled after any ramp.
     - minor
     - Both tables define the row, its 10 us ramp and what it leaves out.
     - the README, ``doc/datasheet.rst``
