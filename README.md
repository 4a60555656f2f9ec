# hohbal: 2.4 GHz receive front end on IHP SG13G2

hohbal is the receive front end of a wireless microcontroller, built on IHP SG13G2 with sg13_lv devices
only. It takes the single-ended antenna signal to a differential baseband voltage for the ADC, with a
noise-cancelling CG/CS active balun LNA, a double-balanced passive mixer driven by CMOS inverter LO
buffers, and a resistively loaded baseband amplifier with common-mode feedback. All five cells are drawn
in Magic, and every figure below is simulated on their extracted layouts in a package model.

On its extracted layout in the package, the chain converts with 21.9 to 24.9 dB of gain over six corners,
with an LNA noise figure of 3.10 to 4.37 dB, S11 of at most -14.8 dB, 9.06 mW at 1.2 V and
LO emission into the antenna of at most -62.2 dBm, from 1.08 to 1.32 V and -40 to 85 C (CI run of
commit 125d71a).

| To | Run | Takes |
|---|---|---|
| build the cells, draw and extract them | `make` | about 1 minute |
| simulate the chain at one corner | `make sim` (`CORNER=slow_hot` for another) | about 4 CPU minutes |
| run the tests and sign off every configuration | `make test` | 28 minutes on 8 cores, 168 CPU minutes |

`signoff` is the project's sign-off command. It is installed on the build machines (`/opt/signoff`, with
the command on the PATH) and is not part of this repository. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every item that failed is listed in `signoff/pending`.

```
 rfin ─┬──────────► lna_balun ══ lna_p, lna_n ══► mixer ══ if_p, if_n ══► bb_amp ══ bb_p, bb_n ══► ADC, 1 pF each
       │              ▲    ▲        └─ L_D ─┘        ▲    ▲                ▲    ▲
   L_in to vss       vbn  vbp                     lo_p  lo_n             vcmi  vbb
                      │    │                        ▲    ▲                 │    │
                    bias_gen ─── vmix to mixer     lo_buffer ◄── lo_in_p, lo_in_n
                                                  (vdd_lo, vss_lo)
```

## Results

Every figure below comes from `signoff run` on each configuration in the CI run of commit 125d71a
(`.ci/run` on a clean clone with an empty HOME, 2026-12-20). The From column says extracted where every cell
of the bench ran from its extracted layout, and model for the rows of the Python model; the same words
mark the datasheet. Each cell is the worst value of its row at that corner. Rows with samples are taken
over 30 fixed-seed mismatch samples: the balance, offset and `dc_mismatch` rows as mean and 3 sigma, the
`_mismatch` rows of noise and S11 as the worst sample. A row marked "at" keeps the corner's process and
passives and runs at the temperature and supply that it names. The table was written from that run by
`doc/datasheet.py`, which `make datasheet` runs.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| slow_hot_bcs | ss | 1.08 V | 85 C | bcs |
| fast_hot_wcs | ff | 1.08 V | 85 C | wcs |

The first four corners are the specification's. slow_hot_bcs and fast_hot_wcs are the project's own,
because the DC margins are least where the passives are of the other extreme than the devices.

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | slow_hot_bcs | fast_hot_wcs | From | Met |
|---|---|---|---|---|---|---|---|---|---|---|
| chain_typical | at least 16 | dB | 23.52 |  |  |  |  |  | extracted | yes |
| conversion_gain | at least 16 | dB | 23.52 | 22.24 | 23.68 | 24.95 | 21.91 | 22.23 | extracted | yes |
| lna_nf | at most 4.5 | dB | 3.612 | 4.251 | 3.378 | 3.095 | 4.366 | 4.048 | extracted | yes |
| s11 | at most -8 | dB | -18.3 | -15.81 | -14.8 | -20.55 | -18.49 | -16.73 | extracted | yes |
| balun_imbalance | at most 1 | dB | 0.1082 | 0.1575 | 0.1701 | 0.08906 |  |  | extracted | yes |
| balun_phase_error | at most 6 | deg | 1.126 | 1.215 | 2.457 | 1.213 |  |  | extracted | yes |
| bb_offset | -40 to 40 | mV | 9.068 | 8.099 | 9.566 | 10.16 |  |  | extracted | yes |
| supply_power | at most 24 | mW | 9.059 |  |  |  |  |  | extracted | yes |
| cmfb_stability | at least 45 | deg | 64.05 | 69.38 | 64.26 | 57.61 | 67.39 | 68.18 | extracted | yes |
| bias_loop_stability | at least 45 | deg | 86.79 | 87.68 | 84.91 | 82.31 | 86.44 | 86.99 | extracted | yes |
| bias_startup | at most 2 | us | 0.27 | 0.27 | 0.3 | 0.28 | 0.27 | 0.26 | extracted | yes |
| model_agreement | at most 1 | dB | 0.4595 | 0.3154 | 0.193 | 0.4684 | 0.366 | 0.4702 | model | yes |
| cascade_nf (stretch) | at most 8 | dB | 5.64 | 6.484 | 4.829 | 4.783 | 7.115 | 6.45 | extracted | yes |
| iip3 (stretch) | at least -15 | dBm | -10.1 | -11.32 | -12.86 | -9.619 | -11.53 | -10.12 | model | yes |
| lo_leakage | at most -60 | dBm | -67.55 | -63.64 | -62.2 | -66.91 | -63.66 | -67.28 | extracted | yes |
| lna_nf_room | at most 4.2 | dB | 3.612 | 4.251 | 3.378 | 3.095 | 4.366 | 4.048 | extracted | no |
| model_conversion_gain | at least 16 | dB | 23.06 | 21.93 | 23.48 | 24.48 | 21.54 | 21.76 | model | yes |
| cascade_agreement | at most 1 | dB | 0.454 | 0.309 | 0.1882 | 0.4616 | 0.3569 | 0.464 | model | yes |
| dc_headroom | at least 0 | mV | 162 | 70.62 | 79.61 | 201 | 56.09 | 79.88 | extracted | yes |
| dc_mismatch_cg | at least 0 | mV | 108 | 71.89 | 88.18 | 159 | 66.05 | 73.54 | extracted | yes |
| dc_mismatch_cs | at least 0 | mV | 210.3 | 174.8 | 189.1 | 260.9 | 169.3 | 177.4 | extracted | yes |
| dc_mismatch_pmos | at least 0 | mV | 144.2 | 106.1 | 236.7 | 242.4 | 103.1 | 36.67 | extracted | yes |
| dc_mismatch_amp | at least 0 | mV | 148.4 | 38.99 | 139.9 | 220.4 | 30.1 | 99.28 | extracted | yes |
| dc_mismatch_switch | at least 0 | mV | 216.8 | 105.7 | 64.49 | 333 | 105.5 | 206.1 | extracted | yes |
| dc_mismatch_pair | at least 0 | mV | 321.4 | 265 | 317.4 | 384.3 | 258 | 246.6 | extracted | yes |
| dc_mismatch_tail | at least 0 | mV | 143 | 101.5 | 103.5 | 181.4 | 96.87 | 118.4 | extracted | yes |
| dc_mismatch_cmfb_tail | at least 0 | mV | 324.9 | 234.8 | 198.9 | 415.7 | 220.7 | 313.5 | extracted | yes |
| dc_tail_device | at least 0 | mV | 90.17 | 45.47 | 86.43 | 136.1 | 36.59 | 55.7 | extracted | yes |
| dc_mismatch_tail_device | at least 0 | mV | 67.42 | 22.92 | 64.86 | 112.8 | 13.34 | 33.95 | extracted | yes |
| lna_cm_error | -10 to 10 | mV | -6.318 | 1.364 | -6.727 | -7.139 | 2.654 | -1.706 | extracted | yes |
| dc_vcmi_amp | at least 0 | mV | 170.4 | 97.63 | 86.35 | 246.1 | 84.87 | 161.4 | extracted | yes |
| dc_headroom_hot_low_supply, at 85 C, 1.08 V | at least 0 | mV | 89.05 |  |  | 71.94 |  |  | extracted | yes |
| dc_hot_low_supply_mismatch_pmos, at 85 C, 1.08 V | at least 0 | mV | 62.82 |  |  | 28.17 |  |  | extracted | yes |
| dc_hot_low_supply_mismatch_amp, at 85 C, 1.08 V | at least 0 | mV | 62.42 |  |  | 87.06 |  |  | extracted | yes |
| dc_vcmi_amp_hot, at 85 C, 1.08 and 1.32 V | at least 0 | mV | 113.8 |  |  | 138.4 |  | 151.4 | extracted | yes |
| vcmi_loop_stability | at least 45 | deg | 70.03 | 76.72 | 69.56 | 64.17 | 80.71 | 73.31 | extracted | yes |
| lna_nf_mismatch | at most 4.5 | dB | 3.757 | 4.368 | 3.653 | 3.218 |  |  | extracted | yes |
| s11_mismatch | at most -8 | dB | -15.79 | -14.44 | -12.26 | -17.98 |  |  | extracted | yes |
| balance_signed_imbalance_240 | -1 to 1 | dB | 0.1128 | 0.1575 | 0.1748 | 0.08502 |  |  | extracted | yes |
| balance_signed_phase_240 | -6 to 6 | deg | -1.005 | -1.05 | 1.459 | -1.276 |  |  | extracted | yes |
| balance_signed_imbalance_244 | -1 to 1 | dB | 0.09377 | 0.1414 | 0.1461 | 0.06756 |  |  | extracted | yes |
| balance_signed_phase_244 | -6 to 6 | deg | 0.857 | 0.9143 | 1.961 | 0.9224 |  |  | extracted | yes |
| balance_signed_imbalance_248 | -1 to 1 | dB | -0.08313 | 0.1244 | 0.1192 | -0.1045 |  |  | extracted | yes |
| balance_signed_phase_248 | -6 to 6 | deg | 1.232 | 1.324 | 2.457 | 1.357 |  |  | extracted | yes |

bias_startup is the time from vdd at 90 % of a 10 us ramp from 0 until the reference current is within
5 % of its final value and the LNA and baseband common modes are within 5 % of vdd of theirs. After a
faster supply ramp it takes longer, and vmix, the mixer's IF DC and the baseband input DC keep settling
for many microseconds, which this row does not measure.

Each drawn cell also has a configuration of its own, which lists only that cell, runs DRC and LVS on it
and holds one locked row on it. Their benches take the other four cells from their extracted netlists.

`signoff/lna.toml` (lna_balun and bias_gen):

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| lna_nf | at most 4.5 | dB | 3.612 | 4.251 | 3.378 | 3.095 | extracted | yes |
| nf_min (stretch) | none | dB | 2.617 | 3.057 | 2.365 | 2.174 | extracted | no limit |
| nf_core (stretch) | none | dB | 3.332 | 3.905 | 3.092 | 2.766 | extracted | no limit |

`signoff/mixer.toml` (mixer):

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| conversion_gain | at least 16 | dB | 23.52 | 22.24 | 23.68 | 24.95 | extracted | yes |

`signoff/lo_buffer.toml` (lo_buffer):

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| supply_power | at most 24 | mW | 9.059 |  |  |  | extracted | yes |

`signoff/bb_amp.toml` (bb_amp):

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| bb_offset | -40 to 40 | mV | 9.068 |  |  |  | extracted | yes |

The cascade noise figure is an estimate: ngspice has no periodic noise analysis, so the cascade bench
combines `.noise` at each static LO phase with the model's mixer factor.

## Layout

Each cell is drawn by one Magic script in `layout/` with the kit's device generators and the shared
procedures of `layout/draw.tcl` and `layout/rows.tcl`, and each is clean in the kit's DRC and matches
its schematic in LVS. `make pictures` draws the pictures below from the built GDS.

| Cell | Size | Floor plan |
|---|---|---|
| lna_balun | 250.8 x 182.9 um (45,866 um2) | CG, CS, the CS's gate-off copy and the dummies in one NMOS row in a common-centroid order by instance, the two PMOS sources in one PMOS row, out_p and out_n as a symmetric pair to the east with six tuning units each, a 6.7 pF vdd decoupling MIM over the output arrays |
| bias_gen | 853.3 x 114.0 um (97,289 um2) | one row with the reference pair and mirrors in common-centroid groups, the quarter-scale replica of the LNA |
| lo_buffer | 202.4 x 47.3 um (9,575 um2) | the two inverter chains mirrored about the centre line, lo_p and lo_n leaving north at equal length, the decoupling blocks on both sides, the return MIMs over them, a vss_lo tap ring around the NMOS row |
| mixer | 62.8 x 78.8 um (4,949 um2) | the four switches as a common-centroid cross-quad of eight half devices, the coupling capacitors and bias resistors mirrored about the centre line, if_p and if_n leaving east as a pair |
| bb_amp | 225.0 x 140.8 um (31,686 um2) | the pair in common centroid between the two halves of the tail, the loads interdigitated, the CMFB amplifier beside them, the coupling capacitors above the pair with short gate rails |

| lna_balun | bias_gen |
|---|---|
| ![lna_balun](doc/lna_balun.png) | ![bias_gen](doc/bias_gen.png) |

| lo_buffer | mixer | bb_amp |
|---|---|---|
| ![lo_buffer](doc/lo_buffer.png) | ![mixer](doc/mixer.png) | ![bb_amp](doc/bb_amp.png) |

Magic extracts one device per finger. Before simulation, `layout/merge_fingers.py` gives each schematic
instance exactly one device line, with its finger count as m and the mean junction areas and perimeters
of its fingers, so every extracted capacitor, the junctions of every finger and one mismatch draw for each
schematic instance are kept. It fails when an instance's finger count differs from the extraction's. End
dummies, which have no schematic instance, keep one line of their own.

The wire loads between the cells in `spice/rxfe.spice` are Metal3 lines over the substrate at the
lengths between the cells' ports in a sketch of the chain's floor plan, which `make floorplan` prints
from the built GDS with `layout/floorplan.py`.

## Using it

You need ngspice 45, xschem, Magic, Netgen, KLayout with its Python module, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, pytest and (for `make datasheet`) Matplotlib, and `signoff`. `.ci/run` installs the Python packages that the tests use and
checks that the rest is on the PATH, runs `make test`, and prints its wall and CPU time.

| Command | What it does | Takes |
|---|---|---|
| `make` or `make all` | Netlists, draws and extracts the five cells | about 1 minute |
| `make netlists` | Netlists the five leaf schematics into `build/netlists/` | seconds |
| `make layout` | Draws the five cells into `build/layout/` | about 30 s |
| `make extracted` | Extracts the drawn cells and merges their fingers into `build/extracted/` | about 20 s |
| `make sim` | Runs the chain bench at tt (`CORNER=slow_hot` picks another corner) on the five extracted cells in the package, printing its progress every 30 s and then cg_db, power_mw, offset_lo_mv, the LO harmonics at the antenna and vdd_lo_ripple_mv | about 4 CPU minutes |
| `make unit` | The project's own tests (pytest) | about 15 s |
| `make signoff` | `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` | most of `make test` |
| `make test` | The test command: `make unit`, then `make signoff` | 28 minutes on 8 cores, 168 CPU minutes |
| `make floorplan` | Prints the wire lengths and loads between the drawn cells | seconds |
| `make pictures` | Redraws the five pictures in `doc/` from the layouts | seconds |
| `make datasheet` | Plots and tabulates the runs that `make signoff` left in `build/signoff` into `doc/datasheet/` | seconds |
| `make linearity` | Runs the two-tone chain at tt beside the model's block runs and writes `doc/linearity.rst` | about 6 CPU minutes |
| `make leakage` | Runs the emission bench at tt, nominal and on five fixed-seed mismatch samples, and writes `doc/leakage.rst` | about 6 CPU minutes |
| `make clean` | Removes `build/` | seconds |

To run one bench at one corner while you design, use
`signoff sim signoff/rxfe.toml BENCH --corner tt --out build/signoff/NAME -j 1` after `make`.

## Cells

| Cell | View | Ports |
|---|---|---|
| rxfe | SPICE, `spice/rxfe.spice` | rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo |
| lna_balun | xschem, `layout/lna_balun.tcl` | rfin out_p out_n vbn vbp vdd vss |
| bias_gen | xschem, `layout/bias_gen.tcl` | vbn vbp vmix vcmi vbb vdd vss |
| lo_buffer | xschem, `layout/lo_buffer.tcl` | lo_in_p lo_in_n lo_p lo_n vdd vss ground (rxfe joins vdd to vdd_lo, vss to vss_lo and ground to vss) |
| mixer | xschem, `layout/mixer.tcl` | rf_p rf_n lo_p lo_n vmix if_p if_n vss |
| bb_amp | xschem, `layout/bb_amp.tcl` | in_p in_n out_p out_n vcmi vbb vdd vss |
| coil | SPICE, `spice/coil.spice` | a b (L with 0.3 ohm/nH and Q = 10 at 2.44 GHz) |
| package | SPICE, `spice/package.spice` | supply vdd vss vdd_lo vss_lo |

The coils are L_in = 6.8 nH and L_D = 9 nH, outside the drawn core. The LO buffer runs from vdd_lo and
vss_lo, with 15.4 pF of PMOS decoupling across them and 9.2 pF behind 9.2 ohm of rppd, which damps the
loop of the two LO bond wires. Two 4.2 pF MIMs from the chip's vss to vdd_lo and to vss_lo return the
mixer switches' LO current on chip. The package model puts one bond wire between the board's ideal supply
or ground (node 0) and each pin: 1 nH and 0.2 ohm on vdd, vdd_lo and vss_lo, and 0.2 nH and 0.05 ohm on
vss, the exposed pad. Every bench that instantiates rxfe, and the model's block decks, use it. The bench's
sources return to the board, the ADC load to the chip's vss, and rfin and the LO inputs carry no bond wire.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| chain | rxfe transient, -50 dBm at 2.46 GHz, LO at 2.44 GHz, 25 ns of settling and two baseband periods | cg_db, power_mw, offset_lo_mv, vdd_lo_ripple_mv and the LO harmonics at its 10 ps step, with no row |
| emission | rxfe transient with the LO running and no tone, 2 ps step, ten LO periods after 10 ns | lo_h1_dbm to lo_h4_dbm, the power at k f_LO into the 50 ohm source, lo_leakage_dbm (the largest), vdd_lo_ripple_mv |
| lna | rxfe with the LO static, .ac and .noise over 2.40 to 2.48 GHz | nf_db, s11_db, imbalance_db, phase_error_deg, and the signed errors at 2.40, 2.44 and 2.48 GHz |
| offset | rxfe operating point with the LO static | offset_mv |
| headroom | rxfe operating point with the LO static | headroom_mv, the least margin of the DC rules, each margin, and cm_error_mv |
| cmfb_loop | rxfe with the CMFB loop opened at the tail gate (Blackman) | pm_deg |
| bias_loop | two rxfe copies, the replica loops opened at the amplifier inputs (Blackman) | pm_deg, pm_vcmi_deg |
| startup | vdd ramped from 0 in 10 us against the started state | settle_us |
| cascade | command: rxfe .noise and .ac at each static LO phase, and the mixer block with the LO running | nf_dsb_db (an estimate), cg_estimate_db |
| model_blocks | command: the block runs at the corner and the Python model, without the chain | cg_db, nf_dsb_db, imbalance_db, offset_sigma_mv and the block parameters |
| model | command: the block runs, the model and the chain transient | gain_error_db, cascade_gain_error_db, iip3_dbm and the model's figures |
| linearity | command, `make linearity` only: a two-tone chain transient at tt beside the model | chain_iip3_dbm, model_iip3_dbm |
| noise_measure | command in `signoff/lna.toml`: the drawn core with its coils for its operating point and `.noise`, then at its three ports for `.sp` with donoise | nf_min_db, nf_db, and `noise_measure.txt` per frequency |

`benches/lna_core.sp`, `benches/mixer_chain.sp`, `benches/lo_buffer_chain.sp` and `benches/bb_offset.sp`
run the lna, chain and offset decks for the configurations of the single cells. The chain, emission and
two-tone decks use the KLU solver, which gave the chain's figures to five digits at tt in 41 % of the
CPU time. The decks with `.noise` keep the default solver, because KLU breaks that analysis.

`benches/figures.py` turns the data that a deck writes into figures, and `tests/test_figures.py` tests it
on signals with known answers. A device of a drawn cell can't be probed, because extraction renumbers the
devices, so the headroom and cascade benches read node voltages and take each saturation voltage from a
one-device copy held at the same terminal voltages. Three planted faults must be caught:
`tests/faults/startup_disconnected.patch` (the start-up device's drain on the wrong net, in the schematic
and the layout) must fail bias_startup, `tests/faults/baseband_coupling_slip.patch` (the baseband input
coupling capacitors entered at 5 um a side, in the schematic and the layout) must fail
model_conversion_gain, and `tests/faults/balun_order_slip.patch` (a CS instance in place of a gate-off
copy in the balun's NMOS row) must fail LVS.

## Model and noise measure

`model/rxfe_model.py` computes the conversion gain, the double-sideband noise figure, the balun imbalance,
the baseband offset and the in-band IIP3 from block runs at the same corner, which
`benches/model_bench.py` makes and reads. The conversion gain is the LNA's gain with the LO static, times
the mixer factor, times the baseband gain at 20 MHz from its midband gain and pole. The offset comes from
the pair's threshold mismatch times its gain from the gates, its current-factor mismatch times the same
gain over its gm/Id, the load mismatch times the load drop, and the source resistors' mismatch times their
drop, with the kit's mismatch coefficients and the sizes read from the netlist. The IIP3 adds the three
blocks' intercepts in phase, referred to the input, so it takes the worst case of their phases.
`make linearity` runs a two-tone chain transient at tt beside the model and writes `doc/linearity.rst`.

`model/noise_measure.py` finds the minimum noise measure M_min of the drawn core as the smallest positive
eigenvalue of its characteristic noise matrix N = -(Y + Y^H)^-1 Cy / (2kT0), from the Y-parameters and
noise correlation matrix of ngspice's `.sp` analysis with donoise at rfin, out_p and out_n, and prints
NF_min = 10 log10(1 + M_min) beside the `.noise` figure of the same core (sections 2.2 and 2.A of
*Millimeter-Wave Receiver and Package Design Close to the Device Activity Limits*). Each DC path of the
ports is a copy of its coil behind 1 H and each port sits behind 1 F, so the ports carry no bias, and the
run fails when the CG current, the CS current or the output common mode is more than 1 % from the core
with its coils. The core runs from ideal supplies there, because the noise measure belongs to the core's
own ports. Its tests check the single transistor of section 2.3 against its closed form and the
three-port example of section 3.4.

## Open items

`signoff/pending` lists every figure not yet met and every part of the specification not built yet, and
CI prints it. Every row, cell and fault of the specification is built, and every row of the
specification is met at every corner. One row of the project's own stays open: lna_nf_room, the 0.3 dB of room that this release keeps under the NF limit, reads 4.37 dB at slow_hot_bcs and 4.25 dB at slow_hot against 4.2 dB. The LO buffer's return capacitors resonate with the LO bond wires near the band, and larger ones need a taller LO buffer (`doc/failures.rst`, Noise room). rxfe.toml therefore ends SIGNOFF OPEN, and the other four configurations end SIGNOFF PASS.

## Documents

- `doc/datasheet.rst`: the datasheet, with the results and main curves of the CI run named above (`make datasheet`).
- `doc/linearity.rst`: the two-tone chain run of `make linearity` beside the model's IIP3.
- `doc/leakage.rst`: the LO power at f_LO to 4 f_LO at the antenna from the mismatch samples of `make leakage`.
- `doc/design_review.rst`: the cases found by review of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
