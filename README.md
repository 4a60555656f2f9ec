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

Every figure below comes from the schematic (xschem netlists with estimated wire loads), simulated in
ngspice by `signoff run signoff/rxfe.toml` in the CI run of this landing (`.ci/run` on a clean clone,
2026-12-20). Nothing here is from a drawn layout yet. Each cell is the worst value of its row at that
corner. Rows with samples are taken over 30 fixed-seed mismatch samples: the balance, offset and
`dc_mismatch` rows as mean and 3 sigma, the `_mismatch` rows of noise and S11 as the worst sample. A row
marked "at" keeps the corner's process and passives and runs at the temperature and supply that it names.
The table was made from that run's `build/signoff/rxfe/spec/values.csv` by `doc/results_table.py`.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |

| Row | Limit | Unit | tt | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| chain_typical | at least 16 | dB | 28.51 |  |  |  | schematic | yes |
| conversion_gain | at least 16 | dB | 28.51 | 26.2 | 29.34 | 31.35 | schematic | yes |
| lna_nf | at most 4.5 | dB | 3.651 | 4.455 | 3.46 | 2.875 | schematic | yes |
| s11 | at most -8 | dB | -15.86 | -13.18 | -13.85 | -19.1 | schematic | yes |
| balun_imbalance | at most 1 | dB | 0.1495 | 0.09969 | 0.2507 | 0.2107 | schematic | yes |
| balun_phase_error | at most 6 | deg | 1.429 | 1.331 | 3.071 | 1.929 | schematic | yes |
| bb_offset | -40 to 40 | mV | -16.21 | -13.59 | -17.99 | -19.56 | schematic | yes |
| supply_power | at most 24 | mW | 6.458 |  |  |  | schematic | yes |
| cmfb_stability | at least 45 | deg | 62.43 | 71.21 | 63.35 | 51.39 | schematic | yes |
| bias_loop_stability | at least 45 | deg | 83.27 | 80.95 | 86.07 | 84.37 | schematic | yes |
| bias_startup | at most 2 | us | 0.34 | 0.4 | 0.5 | 0.28 | schematic | yes |
| model_agreement | at most 1 | dB | not run |  |  |  | none | not run |
| cascade_nf (stretch) | at most 8 | dB | 6.074 | 7.678 | 5.681 | 4.89 | schematic | yes |
| iip3 (stretch) | at least -15 | dBm | not run |  |  |  | none | not run |
| dc_headroom | at least 0 | mV | 59.34 | 33.91 | 29.25 | 83.78 | schematic | yes |
| dc_mismatch_cg | at least 0 | mV | 81.29 | 59.8 | 97.8 | 113.1 | schematic | yes |
| dc_mismatch_cs | at least 0 | mV | 183.2 | 162.5 | 198.1 | 214.4 | schematic | yes |
| dc_mismatch_pmos | at least 0 | mV | 104.6 | 72.61 | 162.4 | 141.1 | schematic | yes |
| dc_mismatch_amp | at least 0 | mV | 91.21 | -6.564 | 86.96 | 225.1 | schematic | no |
| dc_mismatch_switch | at least 0 | mV | 221.8 | 110.4 | 69.43 | 338.3 | schematic | yes |
| dc_mismatch_pair | at least 0 | mV | 429.4 | 356.6 | 412.1 | 506.7 | schematic | yes |
| dc_mismatch_tail | at least 0 | mV | 43.81 | 17.72 | 14.14 | 68.83 | schematic | yes |
| dc_mismatch_cmfb_tail | at least 0 | mV | 324.5 | 242.6 | 196.5 | 408 | schematic | yes |
| dc_tail_device | at least 0 | mV | 45.13 | 9.335 | 44.66 | 82.86 | schematic | yes |
| dc_vcmi_amp | at least 0 | mV | 76.46 | 95.45 | 153.7 | 33.74 | schematic | yes |
| dc_headroom_hot_low_supply, at 85 C, 1.08 V | at least 0 | mV | 38.34 |  |  | 38.53 | schematic | yes |
| dc_hot_low_supply_mismatch_pmos, at 85 C, 1.08 V | at least 0 | mV | 13.83 |  |  | -44.89 | schematic | no |
| dc_hot_low_supply_mismatch_amp, at 85 C, 1.08 V | at least 0 | mV | -23.43 |  |  | -41.5 | schematic | no |
| dc_vcmi_amp_hot, at 85 C, 1.08 and 1.32 V | at least 0 | mV | -17.27 |  |  | -74.75 | schematic | no |
| vcmi_loop_stability | at least 45 | deg | 93.65 | 95.77 | 92.9 | 91.76 | schematic | yes |
| lna_nf_mismatch | at most 4.5 | dB | 3.812 | 4.677 | 3.787 | 2.997 | schematic | no |
| s11_mismatch | at most -8 | dB | -14.5 | -11.95 | -11.84 | -18.18 | schematic | yes |
| balance_signed_imbalance_240 | -1 to 1 | dB | -0.1493 | -0.1083 | -0.2376 | -0.2087 | schematic | yes |
| balance_signed_phase_240 | -6 to 6 | deg | 1.052 | -1.159 | 2.514 | 1.559 | schematic | yes |
| balance_signed_imbalance_244 | -1 to 1 | dB | -0.1559 | -0.1131 | -0.2531 | -0.216 | schematic | yes |
| balance_signed_phase_244 | -6 to 6 | deg | 1.289 | 1.268 | 2.791 | 1.743 | schematic | yes |
| balance_signed_imbalance_248 | -1 to 1 | dB | -0.1626 | -0.118 | -0.2685 | -0.2236 | schematic | yes |
| balance_signed_phase_248 | -6 to 6 | deg | 1.527 | 1.559 | 3.071 | 1.929 | schematic | yes |

The cascade noise figure is an estimate: ngspice has no periodic noise analysis, so `benches/cascade.sp`
combines `.noise` at each static LO phase with a square-wave conversion gain of 2/pi.

## Using it

You need ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Netlists the cells and runs the chain bench at tt (`CORNER=slow_hot` picks another corner), printing cg_db, power_mw and offset_lo_mv |
| `make test` | The test command: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make netlists` | Netlists the five leaf schematics into `build/netlists/` |

To run one bench at one corner while you design, use
`signoff sim signoff/rxfe.toml BENCH --corner tt --out build/signoff/NAME -j 1`.
`.ci/run` installs what it needs, runs `make test` and prints its elapsed time. The CI run of this landing took 213 s on an 8-core machine. It was not timed on 2 cores.

## Cells

| Cell | View | Ports |
|---|---|---|
| rxfe | SPICE, `spice/rxfe.spice` | rfin lo_in_p lo_in_n bb_p bb_n vdd vss |
| lna_balun | xschem | rfin out_p out_n vbn vbp vdd vss |
| bias_gen | xschem | vbn vbp vmix vcmi vbb vdd vss |
| lo_buffer | xschem | lo_in_p lo_in_n lo_p lo_n vdd vss |
| mixer | xschem | rf_p rf_n lo_p lo_n vmix if_p if_n vss |
| bb_amp | xschem | in_p in_n out_p out_n vcmi vbb vdd vss |
| coil | SPICE, `spice/coil.spice` | a b (L with 0.3 ohm/nH and Q = 10 at 2.44 GHz) |

The coils are L_in = 6.8 nH and L_D = 14.5 nH, outside the drawn core.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| chain | rxfe transient, -50 dBm at 2.46 GHz, LO at 2.44 GHz | cg_db, power_mw, offset_lo_mv |
| lna | rxfe with the LO static, .ac and .noise over 2.40 to 2.48 GHz | nf_db, s11_db, imbalance_db, phase_error_deg, and the signed errors at 2.40, 2.44 and 2.48 GHz |
| offset | rxfe operating point with the LO static | offset_mv |
| headroom | rxfe operating point with the LO static | headroom_mv, the least margin of the DC rules, and each margin |
| cmfb_loop | rxfe with the CMFB loop opened at the tail gate (Blackman) | pm_deg |
| bias_loop | two rxfe copies, the replica loops opened at the amplifier inputs (Blackman) | pm_deg, pm_vcmi_deg |
| startup | vdd ramped from 0 in 10 us against the started state | settle_us |
| cascade | rxfe .noise and .ac at each static LO phase | nf_dsb_db (an estimate), cg_estimate_db |

`benches/figures.py` turns the data that a deck writes into figures, and `tests/test_figures.py` tests it on
signals with known answers. The planted fault `tests/faults/startup_disconnected.patch` must make the
start-up bench fail.

## Open items

`signoff/pending` lists every figure not yet met and every part of the specification not built yet. CI
prints it. At this landing it holds:

- `rxfe:spec:lna_nf_mismatch`: 4.68 dB at slow_hot (sample 30, 8 of 30 samples above 4.5 dB) against at most 4.5 dB; 4.45 dB without mismatch. The PMOS noise term is the one left to move; no attempt made yet
- `rxfe:spec:dc_mismatch_amp`: -6.6 mV at slow_hot (mean less 3 sigma of 30 samples) against at least 0: replica mismatch moves vbp, which sits near 0.21 V there, and takes the replica amplifier's output device out of saturation; not yet attempted
- `rxfe:spec:dc_hot_low_supply_mismatch_amp`: -41.5 mV at fast_cold, 85 C, 1.08 V and -23.4 mV at tt, 85 C, 1.08 V (mean less 3 sigma) against at least 0: the reference draws the most LNA current with fast devices when hot, which pushes vbp lowest there; not yet attempted
- `rxfe:spec:dc_hot_low_supply_mismatch_pmos`: -44.9 mV at fast_cold, 85 C, 1.08 V (mean less 3 sigma) against at least 0: the same high LNA current leaves the PMOS sources short of their 100 mV; not yet attempted
- `rxfe:spec:dc_vcmi_amp_hot`: -74.8 mV at fast_cold, 85 C, 1.32 V, -17.3 mV at tt, 85 C, 1.32 V and -15.4 mV at fast_cold, 85 C, 1.08 V against at least 0: the vcmi amplifier senses at 0.7 vdd while vcmi sits near Vgs plus 0.17 vdd, so its output device leaves saturation; not yet attempted
- `rxfe:spec:model_agreement`: the model bench and the Python model of gain, noise, imbalance and offset are not built yet (third release)
- `drawn_lna_balun`: the Magic Tcl layout of lna_balun, with CG and CS unit fingers in one common-centroid row, is not drawn yet (second release)
- `drawn_bias_gen`: the Magic Tcl layout of bias_gen is not drawn yet (second release)
- `lna_config`: signoff/lna.toml, the analog configuration that holds lna_nf on the drawn LNA alone, is not written yet (second release)
- `model_bench`: the model bench, which prints gain_error_db and iip3_dbm from block runs at each corner, is not built yet (third release)
- `noise_measure_tool`: the tool that finds the minimum noise measure from the extracted core's Y-parameters and noise correlation matrix is not built yet (third release)
- `datasheet`: the datasheet with the main curves of a named signoff run is not written yet (third release)
- `fault_layout`: the planted layout fault comes with the drawn core (second release)
- `fault_model`: the planted circuit fault that moves a figure of the model comes with the model (third release)

## Documents

- `doc/design_review.rst`: the cases found by review of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
