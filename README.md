# hohbal: 2.4 GHz receive front end on IHP SG13G2

hohbal is the receive front end of a wireless microcontroller. It takes the single-ended antenna signal to a
differential baseband voltage for the ADC, with a noise-cancelling CG/CS active balun LNA, a double-balanced
voltage-mode passive mixer driven by CMOS inverter LO buffers, and a resistively loaded baseband amplifier
with common-mode feedback. One bias generator sets every current and holds the LNA output common mode with
a replica loop. The chain runs from one supply of 1.08 to 1.32 V with sg13_lv devices only, over -40 to 85 C.

```
 rfin ─┬──────────► lna_balun ══ lna_p, lna_n ══► mixer ══ if_p, if_n ══► bb_amp ══ bb_p, bb_n ══► ADC, 1 pF each
       │              ▲    ▲        └─ L_D ─┘        ▲    ▲                ▲    ▲
   L_in to vss       vbn  vbp                     lo_p  lo_n             vcmi  vbb
                      │    │                        ▲    ▲                 │    │
                    bias_gen ─── vmix to mixer     lo_buffer ◄── lo_in_p, lo_in_n
```

## Results

Every figure below comes from `signoff run` on both configurations in the CI run of commit 1c9b942
(`.ci/run` on a clean clone with an empty HOME, 2026-12-20), where both ended SIGNOFF PASS. lna_balun and bias_gen are simulated from
their extracted layouts (Magic, capacitance only, equal fingers merged), and lo_buffer, mixer and bb_amp
from their schematics with estimated wire loads. signoff labels a figure "schematic" in its values
whenever a cell of the bench has no layout, so the From column of the first table says schematic, although
every row there ran on the extracted core. The rows model_agreement, iip3, model_conversion_gain and
cascade_agreement are figures of the Python model, the first and last against the chain transient. Each cell is the worst value of its row at that corner. Rows
with samples are taken over 30 fixed-seed mismatch samples: the balance, offset and `dc_mismatch` rows as
mean and 3 sigma, the `_mismatch` rows of noise and S11 as the worst sample. A row marked "at" keeps the
corner's process and passives and runs at the temperature and supply that it names. The tables were made
from that run's `build/signoff/rxfe/spec/values.csv` and `build/signoff/lna/spec/values.csv` by
`doc/results_table.py`.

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
| chain_typical | at least 16 | dB | 23.68 |  |  |  |  |  | schematic | yes |
| conversion_gain | at least 16 | dB | 23.68 | 22.39 | 23.61 | 25.23 | 22.06 | 22.62 | schematic | yes |
| lna_nf | at most 4.5 | dB | 3.574 | 4.172 | 3.352 | 2.958 | 4.157 | 3.966 | schematic | yes |
| s11 | at most -8 | dB | -17.01 | -15.55 | -14.3 | -15.56 | -17.74 | -16.98 | schematic | yes |
| balun_imbalance | at most 1 | dB | 0.08556 | 0.09804 | 0.1212 | 0.07588 |  |  | schematic | yes |
| balun_phase_error | at most 6 | deg | 1.776 | 2.101 | 1.146 | 1.405 |  |  | schematic | yes |
| bb_offset | -40 to 40 | mV | -17.34 | -14.12 | -20.4 | -21.79 |  |  | schematic | yes |
| supply_power | at most 24 | mW | 8.255 |  |  |  |  |  | schematic | yes |
| cmfb_stability | at least 45 | deg | 61.04 | 68.36 | 61.41 | 52.26 | 67.78 | 66.36 | schematic | yes |
| bias_loop_stability | at least 45 | deg | 81.87 | 79.8 | 83.58 | 80.78 | 74.78 | 80.57 | schematic | yes |
| bias_startup | at most 2 | us | 0.29 | 0.27 | 0.42 | 0.28 | 0.27 | 0.27 | schematic | yes |
| model_agreement | at most 1 | dB | 0.2095 | 0.1616 | 0.05716 | 0.1707 | 0.1316 | 0.2664 | schematic | yes |
| cascade_nf (stretch) | at most 8 | dB | 5.94 | 6.722 | 5.221 | 5.14 | 7.367 | 6.592 | schematic | yes |
| iip3 (stretch) | at least -15 | dBm | -10.8 | -12.43 | -13.84 | -10.02 | -12.38 | -11.12 | schematic | yes |
| model_conversion_gain | at least 16 | dB | 23.47 | 22.22 | 23.55 | 25.06 | 21.93 | 22.36 | schematic | yes |
| cascade_agreement | at most 1 | dB | 0.2037 | 0.1558 | 0.0529 | 0.1643 | 0.123 | 0.2607 | schematic | yes |
| dc_headroom | at least 0 | mV | 62.11 | 34.08 | 31.81 | 87.44 | 31.26 | 47.11 | schematic | yes |
| dc_mismatch_cg | at least 0 | mV | 86.58 | 60.94 | 64.95 | 128.6 | 53.45 | 63.19 | schematic | yes |
| dc_mismatch_cs | at least 0 | mV | 189.3 | 165.1 | 166.2 | 230.6 | 158.1 | 168.2 | schematic | yes |
| dc_mismatch_pmos | at least 0 | mV | 197.7 | 127.7 | 287.3 | 302.2 | 130.3 | 34.87 | schematic | yes |
| dc_mismatch_amp | at least 0 | mV | 162.8 | 19.14 | 149.3 | 208.2 | 13.8 | 57.31 | schematic | yes |
| dc_mismatch_switch | at least 0 | mV | 220.8 | 109.5 | 67.28 | 337 | 109.5 | 210.3 | schematic | yes |
| dc_mismatch_pair | at least 0 | mV | 426.3 | 355.4 | 410.4 | 503 | 347.1 | 340.4 | schematic | yes |
| dc_mismatch_tail | at least 0 | mV | 42.37 | 14.44 | 13.3 | 67.45 | 11.17 | 28.18 | schematic | yes |
| dc_mismatch_cmfb_tail | at least 0 | mV | 329.5 | 239.2 | 203 | 420.4 | 225.2 | 318.1 | schematic | yes |
| dc_tail_device | at least 0 | mV | 76.49 | 36.46 | 73.98 | 118.4 | 30.14 | 43.76 | schematic | yes |
| dc_mismatch_tail_device | at least 0 | mV | 55.51 | 15.44 | 54.15 | 97.14 | 8.425 | 23.75 | schematic | yes |
| dc_vcmi_amp | at least 0 | mV | 165.8 | 93.25 | 83.53 | 235.3 | 80.69 | 106.5 | schematic | yes |
| dc_headroom_hot_low_supply, at 85 C, 1.08 V | at least 0 | mV | 39.24 |  |  | 44.46 |  |  | schematic | yes |
| dc_hot_low_supply_mismatch_pmos, at 85 C, 1.08 V | at least 0 | mV | 73.51 |  |  | 34.81 |  |  | schematic | yes |
| dc_hot_low_supply_mismatch_amp, at 85 C, 1.08 V | at least 0 | mV | 31.05 |  |  | 50.34 |  |  | schematic | yes |
| dc_vcmi_amp_hot, at 85 C, 1.08 and 1.32 V | at least 0 | mV | 108.5 |  |  | 71.82 |  | 47.37 | schematic | yes |
| vcmi_loop_stability | at least 45 | deg | 61.51 | 68.06 | 61.12 | 55.85 | 71.34 | 64.44 | schematic | yes |
| lna_nf_mismatch | at most 4.5 | dB | 3.689 | 4.303 | 3.571 | 3.06 |  |  | schematic | yes |
| s11_mismatch | at most -8 | dB | -15.71 | -14.23 | -12.52 | -14.92 |  |  | schematic | yes |
| balance_signed_imbalance_240 | -1 to 1 | dB | 0.08556 | 0.09804 | 0.126 | 0.06444 |  |  | schematic | yes |
| balance_signed_phase_240 | -6 to 6 | deg | -1.776 | -2.101 | -1.291 | -1.405 |  |  | schematic | yes |
| balance_signed_imbalance_244 | -1 to 1 | dB | 0.05865 | 0.08391 | 0.09392 | -0.05465 |  |  | schematic | yes |
| balance_signed_phase_244 | -6 to 6 | deg | -1.379 | -1.643 | -0.7464 | -1.036 |  |  | schematic | yes |
| balance_signed_imbalance_248 | -1 to 1 | dB | -0.04895 | 0.07472 | -0.0859 | -0.08532 |  |  | schematic | yes |
| balance_signed_phase_248 | -6 to 6 | deg | -0.9931 | -1.196 | 0.9823 | -0.6763 |  |  | schematic | yes |

The drawn balun alone, from `signoff run signoff/lna.toml` in the same CI run. That configuration lists
only lna_balun and bias_gen, because signoff judges a row on the schematic while any listed cell in its
bench has no layout. Its bench, `benches/lna_core.sp`, takes lo_buffer, mixer and bb_amp from their
schematic netlists as the LNA's load. The rows nf_min and nf_core have no limit and only record the
noise_measure bench's minimum NF of the core and its `.noise` NF with its coils (without the mixer),
both worst over the band.

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| lna_nf | at most 4.5 | dB | 3.574 | 4.172 | 3.352 | 2.958 | layout | yes |
| nf_min (stretch) | none | dB | 2.64 | 3.046 | 2.389 | 2.192 | layout | no limit |
| nf_core (stretch) | none | dB | 3.35 | 3.893 | 3.12 | 2.775 | layout | no limit |

The cascade noise figure is an estimate: ngspice has no periodic noise analysis, so the cascade bench
combines `.noise` at each static LO phase with the model's mixer factor. That factor comes from a transient
of the mixer driven by the LNA's Norton equivalent with the LO running, because the voltage-mode mixer
holds its IF on the baseband input capacitance and converts more than a square-wave factor of 2/pi.

## Layout

lna_balun and bias_gen are drawn by `layout/lna_balun.tcl` and `layout/bias_gen.tcl`, one Magic script each,
with the kit's device generators. Both are clean in the kit's DRC and match their schematics in LVS.
The CG, the CS, the CS's gate-off copy and the dummies share one NMOS row in a common-centroid order
by instance, and the two PMOS sources and their dummies share one PMOS row. out_p and out_n run as a
symmetric pair to the east, each with six tuning units. `make pictures` draws the pictures below from
the built GDS with `layout/picture.py`.

| lna_balun | bias_gen |
|---|---|
| ![lna_balun](doc/lna_balun.png) | ![bias_gen](doc/bias_gen.png) |

Magic extracts one device per finger. Before simulation, `layout/merge_fingers.py` joins the equal
fingers of each schematic instance into one device with m, which keeps every extracted capacitor and
each instance's own mismatch draw. In a trial at tt, merging equal fingers with m gave the same AC
response of the LNA as the per-finger netlist. The tt chain transient takes about 5 CPU minutes merged,
against 24.8 on the per-finger netlist of an earlier drawing. The build extracts through
`layout/extract.toml`, which names only the two layouts.

## Using it

You need ngspice 45, xschem, Magic, Netgen, KLayout with its Python module, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Builds the cells and runs the chain bench at tt (`CORNER=slow_hot` picks another corner), printing cg_db, power_mw, offset_lo_mv, the LO emission (lo_h1_dbm to lo_h4_dbm, lo_leakage_dbm) and vdd_lo_ripple_mv |
| `make test` | The test command: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make netlists` | Netlists the five leaf schematics into `build/netlists/` |
| `make layout` | Draws lna_balun and bias_gen into `build/layout/` |
| `make extracted` | Extracts the two drawn cells and merges their fingers into `build/extracted/` |
| `make pictures` | Redraws `doc/lna_balun.png` and `doc/bias_gen.png` from the layouts |
| `make linearity` | Runs the two-tone chain at tt and the model's block runs, about 12 CPU minutes, and writes `doc/linearity.rst` |
| `make leakage` | Runs the chain at tt, nominal and on five fixed-seed mismatch samples (`benches/leakage.toml`), about 6 CPU minutes each, and writes `doc/leakage.rst` with the LO power at f_LO to 4 f_LO |
| `make datasheet` | Plots and tabulates the runs that `make signoff` left in `build/signoff` into `doc/datasheet/` |

To run one bench at one corner while you design, use
`signoff sim signoff/rxfe.toml BENCH --corner tt --out build/signoff/NAME -j 1` after `make extracted`.
`.ci/run` installs what it needs, runs `make test` and prints its elapsed time. The CI run of this landing took
1133 s on an 8-core machine, 973 s of it in the specification rows of `signoff/rxfe.toml`, which include
the model bench's six chain transients. It was not timed on 2 cores.

## Cells

| Cell | View | Ports |
|---|---|---|
| rxfe | SPICE, `spice/rxfe.spice` | rfin lo_in_p lo_in_n bb_p bb_n vdd vss vdd_lo vss_lo (lo_buffer on vdd_lo and vss_lo) |
| lna_balun | xschem, Magic script `layout/lna_balun.tcl` | rfin out_p out_n vbn vbp vdd vss |
| bias_gen | xschem, Magic script `layout/bias_gen.tcl` | vbn vbp vmix vcmi vbb vdd vss |
| lo_buffer | xschem | lo_in_p lo_in_n lo_p lo_n vdd vss |
| mixer | xschem | rf_p rf_n lo_p lo_n vmix if_p if_n vss |
| bb_amp | xschem | in_p in_n out_p out_n vcmi vbb vdd vss |
| coil | SPICE, `spice/coil.spice` | a b (L with 0.3 ohm/nH and Q = 10 at 2.44 GHz) |
| package | SPICE, `spice/package.spice` | supply vdd vss vdd_lo vss_lo (a bond wire from the board's supply or ground, node 0, to each pin: 1 nH and 0.2 ohm on vdd, vdd_lo and vss_lo, 0.2 nH and 0.05 ohm on vss) |

The coils are L_in = 6.8 nH and L_D = 9 nH, outside the drawn core. Every bench simulates lna_balun and
bias_gen from their extracted layouts, and the other three cells from their schematics. Every bench that
instantiates rxfe feeds its supply and ground pins through the package from the board's ideal supply
(board_vdd) and ground (node 0); the bench's sources return to the board, and the ADC load to the chip's vss.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| chain | rxfe transient, -50 dBm at 2.46 GHz, LO at 2.44 GHz | cg_db, power_mw, offset_lo_mv, lo_leakage_dbm (the largest of lo_h1_dbm to lo_h4_dbm, the power at k f_LO into the 50 ohm source), vdd_lo_ripple_mv |
| lna | rxfe with the LO static, .ac and .noise over 2.40 to 2.48 GHz | nf_db, s11_db, imbalance_db, phase_error_deg, and the signed errors at 2.40, 2.44 and 2.48 GHz |
| lna_core | the lna bench for `signoff/lna.toml`, with lo_buffer, mixer and bb_amp from their schematic netlists | the same as lna |
| offset | rxfe operating point with the LO static | offset_mv |
| headroom | rxfe operating point with the LO static | headroom_mv, the least margin of the DC rules, and each margin |
| cmfb_loop | rxfe with the CMFB loop opened at the tail gate (Blackman) | pm_deg |
| bias_loop | two rxfe copies, the replica loops opened at the amplifier inputs (Blackman) | pm_deg, pm_vcmi_deg |
| startup | vdd ramped from 0 in 10 us against the started state | settle_us |
| cascade | command: rxfe .noise and .ac at each static LO phase, and the mixer block with the LO running | nf_dsb_db (an estimate), cg_estimate_db |
| model_blocks | command: the block runs at the corner and the Python model, without the chain | cg_db, nf_dsb_db, imbalance_db, offset_sigma_mv and the block parameters |
| model | command: the block runs, the model and the chain transient | gain_error_db, cascade_gain_error_db, iip3_dbm and the model's figures |
| linearity | command, `make linearity` only: a two-tone chain transient at tt beside the model | chain_iip3_dbm, model_iip3_dbm |
| noise_measure | command in `signoff/lna.toml`: the drawn core with its coils for its operating point and `.noise`, then at its three ports for `.sp` with donoise | nf_min_db, nf_db, and `noise_measure.txt` per frequency |

`benches/figures.py` turns the data that a deck writes into figures, and `tests/test_figures.py` tests it on
signals with known answers. The headroom bench reads the drawn cells' node voltages and takes each
saturation voltage from a one-device copy held at the same terminal voltages, because extraction
renumbers the devices. Three planted faults must be caught: `tests/faults/startup_disconnected.patch`
(the start-up device's drain on the wrong net, in the schematic and the layout) must fail
bias_startup, `tests/faults/baseband_coupling_slip.patch` (the baseband input coupling capacitors
entered at 5 um a side) must fail model_conversion_gain, and `tests/faults/balun_order_slip.patch`
(a CS instance in place of a gate-off copy in the balun's NMOS row) must fail LVS.

## Model and noise measure

`model/rxfe_model.py` computes the conversion gain, the double-sideband noise figure, the balun imbalance,
the baseband offset and the in-band IIP3 from block runs at the same corner, which
`benches/model_bench.py` makes and reads. The conversion gain is the LNA's gain with the LO static, times
the mixer factor, times the baseband gain at 20 MHz from its midband gain and pole. The offset comes from
the pair's threshold mismatch times its gain from the gates, its current-factor mismatch times the same
gain over its gm/Id, the load mismatch times the load drop, and each tail device's current mismatch times
the transimpedance from its tail node, with the kit's mismatch coefficients and the sizes read from the
netlist. The IIP3
adds the three blocks' intercepts in phase, referred to the input, so it takes the worst case of their
phases. `make linearity` runs a two-tone chain transient at tt beside the model and writes
`doc/linearity.rst`.

`model/noise_measure.py` finds the minimum noise measure M_min of the drawn core as the smallest positive
eigenvalue of its characteristic noise matrix N = -(Y + Y^H)^-1 Cy / (2kT0), from the Y-parameters and
noise correlation matrix of ngspice's `.sp` analysis with donoise at rfin, out_p and out_n, and prints
NF_min = 10 log10(1 + M_min) beside the `.noise` figure of the same core (sections 2.2 and 2.A of
*Millimeter-Wave Receiver and Package Design Close to the Device Activity Limits*). Each DC path of the
ports is a copy of its coil behind 1 H and each port sits behind 1 F, so the ports carry no bias, and the
run fails when the CG current, the CS current or the output common mode is more than 1 % from the core
with its coils. Its tests check the single transistor of section 2.3 against its closed form and the
three-port example of section 3.4.

## Open items

`signoff/pending` lists every figure not yet met and every part of the specification not built yet, and
CI prints it. At this landing it lists nothing: every row, cell and fault of the specification is built,
and every row is met at every corner, the two stretch rows included.

## Documents

- `doc/datasheet.rst`: the datasheet, with the results and main curves of a named signoff run (`make datasheet`).
- `doc/linearity.rst`: the two-tone chain run of `make linearity` beside the model's IIP3.
- `doc/leakage.rst`: the LO power at f_LO to 4 f_LO at the antenna from the mismatch samples of `make leakage`.
- `doc/design_review.rst`: the cases found by review of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
