Design failures
===============

Each entry is a failure met while the cells were designed, with its cause and the fix that was made.
Figures come from schematic simulations at the corner named.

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
   gave 4 to 5 deg of phase error and would have needed about 10 more CS units to null. A 1.7 kohm rppd
   from vdd to out_p now supplies 8 units' worth of the CG current and gives out_p the missing
   conductance. It also lowers the PMOS noise.

PMOS noise above its share
   With 2.8 kohm of degeneration per PMOS unit the PMOS sources made 0.64 of F - 1 and NF was 4.28 dB at
   tt. The degeneration is now 4.2 kohm per unit, the most that keeps vbp above the replica amplifier's
   floor at slow_hot.

Miller factor of the neutralizing copy
   The gate-off copy of the CS units sees a different Miller factor than the CS Cgd, which left 0.45 dB
   of imbalance. A 38 fF trim on out_p evens the effective admittance of the two outputs.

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
   device left saturation. The degeneration was reduced to 4.2 kohm.

Chain
-----

Chain bench too slow
   The first assembled chain held 238 PSP devices, because every unit finger and mirror unit was its
   own instance, and a 300 ns transient at reltol = 1e-4 ran for over 10 minutes at tt. The LNA's
   matched devices are now four interdigitated instances each, which rule 4 of the balun asks for,
   and the bias mirrors are single multi-finger devices, which leaves 84. With a 10 ps step limit at
   the default reltol the run takes under 3 minutes and its gain is within 0.06 dB of the slow run.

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
