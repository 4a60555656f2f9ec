Design failures
===============

Each entry is a failure met while the cells were designed, with its cause and the fix that was made.
Figures come from schematic simulations at the corner named, unless an entry names the extracted core.
From the fourth release on every cell is drawn, and the entries' figures come from the extracted cells
in the package.

Balun LNA
---------

Input match lost through the vbn decoupling
   With 2 pF on vbn (33 ohm at 2.44 GHz) the CG gate followed the input, which gave an input resistance
   of 101 ohm and S11 of -8.4 dB. The decoupling is now 9.7 pF.

CG output resistance raises the input resistance
   The CG's output conductance feeds the output swing back to its source, about go (A - 1), so
   18 unit fingers gave an input resistance of 127 ohm. The CG now has 20 units and an input
   resistance near 77 ohm, because a closer match costs noise.

CG and CS output conductances differ
   Source degeneration by the input network halves the CG's output conductance against the CS's, which
   gave 4 to 5 deg of phase error and would have needed about 10 more CS units to null. The first
   release put a 1.7 kohm rppd from vdd to out_p to give out_p the missing conductance. The second
   release removed it and gives the CS 8 units more than the CG instead, which gave 0.19 dB less NF
   at slow_hot at about the same balance.

PMOS noise above its share
   With 2.8 kohm of degeneration per PMOS unit the PMOS sources made 0.64 of F - 1 and NF was 4.28 dB at
   tt. The first release raised the degeneration to 4.2 kohm per unit, the most that kept vbp above
   the replica amplifier's floor at slow_hot. With the second release's wider units it is 3.4 kohm
   per unit, because 4.2 kohm broke the PMOS rule with fast devices at 85 C and 1.08 V.

Miller factor of the neutralizing copy
   The gate-off copy of the CS units sees a different Miller factor than the CS Cgd, which left 0.45 dB
   of imbalance. A trim on out_p evens the effective admittance of the two outputs (38 fF in the
   first release, 40 fF on the extracted core).

Larger devices detuned both coil tanks
   Scaling the CG and CS by 1.4 to 1.6 pulled the output tank down to 1.9 to 2.1 GHz and S11 to
   -7 to -10 dB, and NF stopped improving (4.15 dB at 1.6 against 4.14 at 1.4 at slow_hot), because
   L_in and L_D were fixed and the input current is bounded by the source. The CG stays at 24 units
   and the gain is taken in CS current and in C_in.

Higher current density raised NF
   A unit of one 5 um finger gave 4.58 to 4.93 dB at slow_hot through lower gm/Id. The unit is one
   10 um finger, which also cuts the extracted core to 180 fingers.

DC spread grew without the vdd resistor on out_p
   The resistor from vdd to out_p was part of the output's common-mode conductance. Without it the
   CG margin at slow_cold fell to -0.2 mV at 3 sigma, the PMOS margin with fast devices at 85 C and
   1.08 V to -102 mV and the replica amplifier margin at slow_hot to -54 mV. Eight replica
   instances and 3.4 kohm of degeneration per PMOS unit brought every rule back above zero.

A scripted schematic edit deleted R1
   The edit that removed the vdd resistor also removed the next device line, R1, which gave 1.29 dB
   of imbalance and 4 deg of phase error. A diff of the netlist against the intended one found it
   before any commit.

Start-up slowed by the larger C_in
   The 5.4 pF C_in settles csg through the gate bias resistor, which put start-up at 1.17 us at
   slow_cold. The resistor was halved to 23 kohm, which gives 0.50 us and leaves NF unchanged.

Output tank detuned by the drawn core
   Extraction added about 160 fF of wiring on each output, which moved the tank of the 14.5 nH
   coil from 2.2 GHz on the schematic to 2.0 GHz, left 20.2 dB of LNA gain at 2.44 GHz against
   23.3 dB at the peak, and turned 3 to 4 deg of phase error into the balance at every corner
   (5.8 deg at slow_cold). L_D is now 9 nH and six tuning units a side centre the tank at 2.43 to
   2.45 GHz on the extracted core, where the phase error is under 1.3 deg. The smaller coil has a
   lower parallel loss resistance, which cost about 0.15 dB of NF at tt.

Bias generator
--------------

Reference not constant-gm on this kit
   With L = 0.13 um devices the beta multiplier holds neither gm nor its current over the corners.
   Against tt, the unit gm is 0.83 at slow_hot, 0.79 at slow_cold and 1.20 at fast_cold, and the
   current 0.82, 0.62 and 1.17, where the plan assumed 1.35 at slow_hot. DIBL between the two devices
   at different Vds and the rppd corner cause it, and neither K = 8 nor L = 0.3 or 0.5 um fixed
   slow_cold. The PMOS degeneration is therefore set by the vbp floor at slow_hot rather than by a
   1.35 times larger current.

Start-up held the reference high
   With an L = 0.5 um reference the start-up release, gated by nref at 0.32 V, could not pull su low,
   so the reference ran at three times its current. The release device is now gated by vbn.

A start-up fault that would not show
   From all nodes at 0 the reference started without its start-up device, because the PMOS gates
   began at 0 V, so a broken start-up circuit would have passed. 0.95 pF from vpr to vdd now gives a
   defined power-up state, and without the start-up device the reference stays off at every corner.

vcmi amplifier in triode
   The first vcmi amplifier (54 uA tail, 4u/1u loads) put its input pair in triode and left vcmi at
   0.61 V. An 18 uA tail and 8u/0.5u loads fixed it.

Replica amplifier out of saturation
   5.3 kohm of degeneration put vbp at 0.11 V at slow_hot, and with mismatch the amplifier's output
   device left saturation. The degeneration was reduced to 4.2 kohm in the first release.

DC rules failed under mismatch at the hot low-supply points
   vbp followed the replica current almost exactly (correlation 0.99 over 30 samples), and that
   current varied by 5.3 % from sample to sample, a third of it from the reference and the rest
   from the single 0.13 um mirror instances, each with its own length draw. The degeneration
   turns that into about 0.5 V of vbp per unit of relative current, so vbp spread by 32 mV. The
   reference now has four times the area at L = 0.5 um, and a headroom limiter holds the spread of
   vbp to 6.5 to 8.9 mV.

Resizing the reference alone changed nothing over the corners
   Five beta-multiplier variants (density, K from 4 to 16, L of 0.13 and 0.5 um) all kept the
   ratio of the slow_hot to the fast-hot current near 0.63, which comes from the rppd spread and
   the device corners. The limiter instead takes current back only where headroom runs out.

The first limiter drew current at tt
   A weak-inversion pair still steers a few percent of its tail current with 100 mV of overdrive
   to spare, and that current came straight from vbn (15 % at tt). The 8.5 uA threshold sink M33
   on cd keeps the limiter idle until a pair's output exceeds it.

vbp loop margin fell to 38 deg with the limiter
   With the limiter engaged, a second path from vbp through vbn and its 9.7 pF of decoupling into
   the replica drain adds phase near the loop's crossover. R37 and C8 filter the gate of M29 at
   about 130 kHz, which gives 78.6 deg at slow_hot.

vcmi amplifier out of saturation when hot at 1.32 V
   The NMOS pair's inputs sat at 0.7 vdd, above vcmi plus a threshold. Comparing 6/7 of bd with
   0.6 vdd fixed bcs passives but still left -17 mV at mean less 3 sigma with fast devices and wcs
   passives, because the output device's margin is about vcmi less the reference plus a threshold,
   whatever its width. The amplifier now compares 5/7 of bd with 0.5 vdd. That took its tail
   device to 13.5 mV with slow devices and bcs passives hot, so the pair was widened from 4 to
   16 um for a lower Vgs, and the vcmi loop's capacitor from 1.4 to 2.4 pF, because the wider pair
   had cut its phase margin to 51 deg at fast_cold.

Baseband tail margin lost to the vcmi sense divider
   The divider takes 1.2 uA from bd and the amplifier settles about 5 mV high, so the replica ran
   2 % light and vcmi fell 7 mV, which took the baseband tail device margin at slow_hot from 9.3 to
   2.7 mV. R3 was shortened from 26.5 to 26 um, which gives 10.7 mV.

Start-up fault hidden by the new reference
   With the larger reference, a start-up device whose drain is wired to su still lets the
   reference start from leakage within 0.3 us at tt, slow_hot and fast_cold. Only slow devices
   when cold show it (8.9 us at slow_cold), so the planted fault is caught there and the start-up
   bench runs at every corner.

Chain
-----

Chain bench too slow
   The first assembled chain held 238 PSP devices, because every unit finger and mirror unit was its
   own instance, and a 300 ns transient at reltol = 1e-4 ran for over 10 minutes at tt. The LNA's
   matched devices are now four interdigitated instances each, which rule 4 of the balun asks for,
   and the bias mirrors are single multi-finger devices, which leaves 84. With a 10 ps step limit at
   the default reltol the run takes under 3 minutes and its gain is within 0.06 dB of the slow run.

Drawn core too slow to simulate
   Magic's extraction gives one device per finger. With the drawn core the tt chain transient took
   24.8 minutes of CPU against 3 on the schematic, and bias_gen alone holds 319 fingers. The
   fingers of each schematic instance are now merged into multiplied devices before simulation
   (``layout/merge_fingers.py``), which keeps every capacitor, and the chain at tt takes about 6
   minutes. A first merge that summed the fingers into one device with ng fingers moved the tank by
   150 MHz and the tt gain by 2 dB, because the kit's model scales the junction perimeters of a
   multi-finger device differently. Merging only equal fingers with m reproduced the per-finger
   AC response exactly.

Negative margins hidden by compose
   The headroom bench first gathered its margins with ngspice's ``compose``, which reads a list such as
   "191 -65.9" as one subtraction, so a negative margin could disappear from the least one. The margins
   are now filled into vectors element by element.

Phase margin read past a phase wrap
   The vbp loop gain turns up through +180 deg below its unity crossing, so a phase unwrapped from DC
   read 443 deg at the crossing. The margin is now the angle between T and -1 at the crossing, which
   gives 83 deg at tt.

Baseband amplifier
------------------

Gain below its budget
   With the pair at 100 uA a device and 925 ohm loads, the gain at 20 MHz into 1 pF is 9.8 dB at tt and
   8.3 dB at slow_hot, against a budget of 11 and 9 dB. The budget left out the pair's output
   conductance (gds/Id of 0.44 to 0.52 per volt at L = 0.4 um, about 1.3 dB) and the divider of the
   coupling capacitor with the gate. A cross-coupled pair on the outputs restored 11.4 and 9.8 dB, but
   it adds positive feedback that the reviewed plan does not hold, so it was taken out again. The gain
   is set by gm/Id times 0.3 vdd, so larger loads do not help. No specification row rests on this
   budget, and the chain keeps a wide margin on its 16 dB of conversion gain.

Tail device out of saturation
   The first tail device (40u/0.3u) carried 0.8 mA at a Vds of 0.18 V at slow_hot, 42 mV below its
   saturation voltage. At 80u/0.2u it keeps 9 mV there and 45 mV at tt. Its larger gm lowers the CMFB
   phase margin at fast_cold from 58 to 51 deg.

Baseband tail device out of saturation under mismatch
   The tail device had 10.7 mV at slow_hot and 0.67 mV with slow devices and bcs passives at 85 C,
   with about 7 mV of sigma, and no row held it under mismatch. It was widened from 80 to 160 um,
   which still missed by 0.8 mV at that crossing, then to 240 um, which keeps 10.0 mV there at mean
   less 3 sigma on the extracted core in the CI run of the second release.

In-band IIP3 below the stretch limit
   The model's in-band IIP3 was -16.1 dBm at tt and -17.9 dBm at slow_cold against at least -15 dBm,
   and the baseband pair set most of it (-14.8 to -16.1 dBm referred to the input). The shared tail is
   now split into two 120 um devices, one under each side of the pair, with 445 ohm of rppd between
   the two sources, which carries no DC. The model then gives -10.0 to -13.8 dBm over the six corners
   at about 5 dB less baseband gain (chain 22.06 dB at slow_hot_bcs), and the offset at fast_cold rose
   from 16.4 to 21.8 mV at 3 sigma, because the two tail devices now mismatch. This was the first
   attempt, and it met the row at every corner.

CMFB input pair in triode
   With PMOS diode loads of 2u/1u the CMFB amplifier's input pair had only 40 to 80 mV of Vds, because
   the diodes needed 0.69 to 0.76 V of Vsg. Wider 8u/0.5u diodes gave it 0.23 to 0.33 V.

Probes on bus-named devices
   ngspice can't read operating-point values of devices with bus names (``@n.xdut.xm1[0]...``), so the
   pair devices are named M1 to M8 and not M1[3:0].

LO buffer and mixer
-------------------

Slow LO edges
   The first buffer (N1/P2 then N4/P8) drove two 20 um switches with 59 to 70 ps edges at tt. The stages
   were too weak for the load. Larger stages and 10 um switches fixed it.

Edges checked at the wrong corner
   Sized at slow_cold the edges were 31 ps, but slow_hot gave 37.5 ps, because at 85 C the lost
   mobility outweighs the lower threshold. The buffer is now sized at slow_hot.

LO crossing off mid-supply
   With both stages at P/N = 2.5 the crossing sat 70 mV above mid-supply and the duty cycle was 50.7 %.
   The second stage was changed to 38u/18u (ratio 2.1), which gives a crossing at 0.600 V and 50.0 %.

Oversized first stage
   A larger first stage (6/16, then 16/40) made the slow_hot edge worse, at 38 ps, because it could not
   drive the larger second stage. The stages were balanced at 8/20 and 18/38.

Mixer loading the LNA
   The voltage-mode mixer holds its IF on the baseband input capacitance between LO phases, so its
   loss from rf_p - rf_n to the IF is only 1.5 to 1.7 dB. The same sampling loads each LNA output with
   about 0.9 mS (1.1 kohm) while the LO runs, against 0.34 mS with the LO static. The lna bench, which
   holds the LO static, does not see this load, but the chain bench does.

Layout
------

Every trap below was met while the two cells were drawn with the kit's Magic generators.

cap_cmim clamped to 30 um
   The generator silently clamps w and l to 30 um. The scripts pass ``wmax 75 lmax 75``. One MIM may
   not exceed 5625 um2, so the 80 um vbn decoupling is four 40 um units, which LVS sums.

Metal2 column ends near the gate straps
   At full contact coverage with w = 2 um and l = 0.5 um the generator puts the Metal2 column ends
   0.15 um from the gate strap stubs (M2.b). The columns are drawn at 90 % coverage.

Small via boxes
   A via box under 0.2 um gives no cut and no warning, which showed only as LVS opens. Via boxes are
   at least 0.2 um.

Metal2 and Metal4 minimum area and end caps
   One-finger gate pads, 1 um columns and unjoined rhigh end pads failed M2.d, and Metal4 that starts
   exactly at a Via3 failed M4.c1. Small Metal2 patches cover the pads and Metal4 runs 0.15 um past
   each via.

Short contact columns of narrow devices
   On a 0.3 um device the contact column is too short for a via end cap. Metal1 and Metal2 are taken
   outward and the via is put there.

Bounding box of a trimmed device
   Setting topc or botc to 0 shrinks the generated cell's box on that side, so the instance is
   re-centred by half the missing height.

Drain and source straps side by side
   About 0.35 fF of generator Metal1 couples each drain column to its source column. Long drain and
   source straps side by side pushed the balun's phase error from 0.6 to 7.5 deg. Each column now has
   its own via stack, gates are contacted on the source side only, and fewer lines leave each row.

Tap strips against 10 um fingers
   The substrate and well tap strips of bias_gen sat 5.5 um below the row centre, which a single
   10 um finger reaches, so the eight replica units broke the poly and implant rules and shorted vbn
   to vss. The strips now sit 6.5 um below the centre.

Extraction with the merged netlist configured
   ``signoff extract`` on a configuration whose cell already names the merged netlist checks that
   file instead of extracting. The build extracts through ``layout/extract.toml``, which names only
   the layouts.

Model
-----

Baseband load fault too weak for the gain row
   Baseband loads drawn at a tenth of their length only took the model's conversion gain from 28.5 to
   19.5 dB at tt, because the CMFB raised the tail current to about 2.6 mA and held the outputs.
   Mixer coupling capacitors at a tenth of their side gave 23.2 dB. The planted fault enters the
   baseband input coupling capacitors at 5 um a side, which gives 12.8 dB.

Ideal bias in the LNA block run
   Ideal sources for vbn and vbp at the same operating point raised the LNA gain by 0.33 dB at tt. The
   LNA block run keeps the extracted bias_gen. In the mixer block run, ideal vmix, vcmi and vbb moved
   the mixer factor by under 0.001 dB and made the run seven times faster, so they stay there.

No DC level at the mixer block's input
   Driven by the LNA's Norton equivalent, the mixer block had no DC path at the LNA outputs, and its
   operating point fell back to a transient. Each output now has 1 Mohm to the LNA's common mode.

Baseband sweep too short under the fault
   With the coupling fault in, the baseband pole moved to 1.36 GHz, above the end of a sweep to 1 GHz,
   and the run failed instead of reporting the low gain. The sweep now runs to 10 GHz.

Offset from the wrong gain
   The model took the pair's gain from the IF nodes, which includes the coupling divider, so the
   coupling fault halved the offset. It now uses the gain from the pair's gates.

Tone level set by the time step
   In the LNA's two-tone run a 20 ps step limit lowered the tones by 0.7 dB against 10 ps, and 5 ps
   moved them by only 0.1 dB. The run uses 10 ps, as the chain does.

Supplies and package
--------------------

Loop probes read the package's resonance
   With the package in cmfb_loop and bias_loop, the probes injected from the board's ground and read
   the outputs against it. The 0.2 nH vss bond wire then sat in series with both driving-point
   impedances, and with the 1 pF ADC loads it resonates near 8 GHz, so T = Z_open / Z_closed - 1
   crossed unity two or three more times between 6 and 10 GHz and both benches failed at tt. The
   probes and the loop breaks now return to the chip's vss and the impedances are read against it,
   which gave 61.1, 81.9 and 61.5 deg at tt, as without the package.

Damping raised the ripple on vdd_lo
   With half of the LO buffer's 25 pF behind the 9.2 ohm damping resistor, vdd_lo less vss_lo swung
   11.4 mV peak to peak at tt in the chain against 6.1 mV with the resistor shorted, because at the
   LO harmonics the damped half sits behind its resistor. 15.4 pF straight across and 9.2 pF behind
   the resistor give 9.1 mV, and an LO start on the bond-wire loop still settles within 1 mV in 3.7 ns,
   against 17.6 ns undamped (lo_buffer and mixer alone, tt).

LO emission at 4 f_LO through the vss bond wire
   In the package the chain sent -51.6 dBm into the antenna at 4 f_LO (9.76 GHz) at tt and -50.4 dBm
   at slow_hot, against -67.6 dBm from ideal supplies and the -60 dBm of lo_leakage. The switch gates
   and the LO wires (about 70 fF to the vss side) return about 80 uA at 9.76 GHz through the 0.2 nH
   vss bond wire, which moves the LNA's ground and vbn with it by 1.1 mV, and the CG passes 0.8 mV of
   it to rfin. With an ideal vss the harmonic fell to -66.1 dBm, and with ideal LO supplies it stayed
   at -53.7 dBm. Five attempts did not fix it: sizing the two inverter stages (under 2 dB, tt, 108
   sizes), the LO wire loads returned to vss_lo (-54.0 dBm), a weak cross-coupled pair on lo_p and
   lo_n at a quarter and at half of the last stage (-52.6 dBm both, because the switches' gate charge
   is nonlinear and moves even when lo_p + lo_n holds still), the switch bulks on vss_lo (-51.8 dBm),
   and 10 pF from vss to vss_lo (-63.0 dBm at 4 f_LO, but -56.5 dBm at 2 f_LO, because the LO
   buffer's own current then shares the vss bond wire). The kept fix is two equal MIM capacitors of
   about 4.2 pF inside lo_buffer, from the chip's vss to vdd_lo and to vss_lo. The current in the two
   LO bond wires flows round their loop, so the mid-point of the LO rails stays still and vss can be
   tied to it. On the emission bench the largest harmonic is then -67.4 dBm at tt and -62.1 dBm at
   slow_cold, the worst corner, with the chain's gain and power unchanged (23.40 dB and 9.10 mW at tt).

LO emission misread by the chain's time step
   The chain's 10 ps step limit reads 4 f_LO 3.7 dB high and 2 f_LO 15.7 dB low at tt against a 1.5
   ps step, so the row lo_leakage is judged on the emission bench: no RF tone, a 2 ps step limit,
   10 ns of settling and ten whole LO periods. Halving the step moved every harmonic by under 0.01 dB
   and doubling the settle by under 0.1 dB. At 2 ps the default solver took about 280 s at tt, so the
   bench uses KLU, which gave the same harmonics to 0.01 dB in a third of the time.

make leakage read as failed
   signoff sim exits with status 1 whenever a row is not met, so the page of make leakage first
   reported a failed run while the figures were there. benches/leakage.py now writes the page from
   the figures and records the exit status beside them.

Chain transient doubled in CPU time
   With the package and all five cells extracted, the chain transient at tt took 7.7 CPU minutes
   against 3.5 minutes before, at about the same number of time points (13,177), because the matrix
   grew (395 nodes, 1,303 capacitors) and each step cost twice as much. Seventeen chain transients
   would have taken CI past its 180 CPU minutes. The chain deck now uses KLU, which gave the same
   figures to five digits at tt in 3.3 CPU minutes against 8.1 with the default solver (one run each,
   on the same netlist), and it settles for 25 ns instead of 50 ns, which moved cg_db by 0.001 dB.

Noise room
----------

Noise figure without its 0.3 dB of room (open)
   With the package and all five cells drawn, lna_nf read 4.288 dB at slow_hot and 4.274 dB at
   slow_hot_bcs, against the 4.2 dB that keeps 0.3 dB of room. The replica and limiter changes cost
   only 0.012 dB. The drawn baseband amplifier's pair gates carried 75 fF of wiring each, which loads
   the LNA outputs through the mixer's switches while the lna bench holds the LO static: with
   bb_amp from its schematic the NF was 4.166 dB. Retuning the output tank by one unit a side gave
   back 0.01 dB, so it is loss and not detuning. Shorter gate rails above the pair cut the wiring to
   40 fF a side and gave 4.229 and 4.222 dB. About 24 fF of what remains is the coupling capacitor's
   own bottom plate. Three attempts on the bias, run on copies of the extracted netlists, failed
   before 4.2 dB: a higher limiter threshold gave 4.244 dB with dc_mismatch_amp down to 2.7 mV at
   slow_hot_bcs, 5.6 % more current in both paths gave 4.270 dB because the limiter took most of it
   back, and more PMOS degeneration with the higher threshold gave 4.234 dB with dc_mismatch_amp at
   -4.9 mV. The replica amplifier's output device sits at its weak-inversion floor, so vbp cannot go
   below about 0.17 V at slow_hot.

Return capacitors resonating with the LO bond wires (open)
   In the CI run of the whole chain the NF rose again, to 4.366 dB at slow_hot_bcs and 4.251 dB at
   slow_hot. The LO buffer's 4.2 pF return MIMs from vss to vdd_lo and vss_lo sit in series with the
   1 nH LO bond wires, which resonate at 2.46 GHz, so below the band their path is capacitive and
   resonates with the 0.2 nH vss bond wire, which lifts the impedance of the LNA's ground near the
   band. In lna runs at slow_hot_bcs on copies of the extracted netlists, the NF was 4.226 dB without
   the two MIMs and 4.228 dB with 9.6 pF each, which moves both resonances well below the band and
   also lowers the LO emission (-68.8 dBm at tt with 10 pF ideal capacitors). Capacitors of that size
   do not fit between the LO buffer's supply buses, so the cell must grow taller. The row lna_nf_room
   stays open.

Drawn cells
-----------

LO buffer chains shorted through their channel buses
   The odd and even column grid taken from lna_balun kept apart only the columns of one parity, and
   a PMOS gate line fell on an NMOS drain line, so lo_in, mid and lo met in each chain. Each stage's
   NMOS is now stepped west by two pitches until no channel line shares a column with another net.

Decoupling straps at L = 1 um
   At L = 1 um the generator's full source and drain Metal2 came within 0.15 um of its gate strap
   (208 M2.b markers), and a Metal1 tap that stopped 0.16 um short of the gate strap left every
   decoupling gate floating. The capacitors use viasrc 90 and viadrn 90, as bias_gen does, and the
   tap overlaps the strap by 1 um.

Via3 at the end of an odd decoupling row
   With five copies in one block and three in the other, the last row held one copy whose Metal3
   strap ended on the spine's Via3 (V3.c1). Every strap now runs 0.4 um past its spine.

Baseband amplifier outputs shorted to vdd
   The ends of the 35 um rhigh segments reached the bus channel, which shorted out_p, out_n and vdd
   in the first LVS of bb_amp. The channel moved down by 4 um.

CMFB phase margin of the drawn amplifier
   The long d1, d2 and nd buses gave 45.3 deg at fast_cold on the extracted bb_amp. The CMFB NMOS
   now sit beside their loads (49.0 deg), and C5 grew from 1 to 1.35 pF (55.3 deg with the single
   tail).

Start-up slowed by the baseband coupling
   With the new baseband bias, start-up at slow_cold took 1.37 us and then 2.29 us, because the
   baseband coupling capacitors charged through vmix for microseconds, vmix was a tap of the
   reference divider, and ref35 moved by about 65 mV while the LNA follows ref35. vmix now has a
   divider of its own (2.2 uA more), and start-up takes 0.30 us.

PMOS margin with the outputs at 0.35 vdd
   Once the replica held the outputs at 0.35 vdd, about 40 mV higher, dc_hot_low_supply_mismatch_pmos
   read -0.12 mV at fast_cold at 85 C and 1.08 V. The limiter now holds the PMOS sources at 0.7 vdd
   instead of 0.65 vdd (19.3 mV), at a cost of 0.09 dB of NF at fast_hot_wcs.

Single tail out of saturation under mismatch
   The single tail as first sized kept 1.4 mV at 3 sigma at slow_hot_bcs. The vcmi replica's resistor
   grew from 14.5 to 22.5 um, which lifts vcmi to 0.78 V at tt and gives 15.5 mV.

Baseband input port not connected
   Magic cuts a TopVia2 only inside a painted area of at least 1.9 um, so a smaller via left C2's top
   plate open and LVS failed. The via is painted 1.9 um wide.

Baseband inputs coupled across C1
   Running in_n across C1 coupled 4.5 fF from in_n to in_p. in_n now goes round the north of C1 on
   TopMetal2 (1.3 fF).
