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

RESULTS_INTRO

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

RXFE_TABLE

The drawn balun alone, from `signoff run signoff/lna.toml` in the same CI run. That configuration lists
only lna_balun and bias_gen, because signoff judges a row on the schematic while any listed cell in its
bench has no layout. Its bench, `benches/lna_core.sp`, takes lo_buffer, mixer and bb_amp from their
schematic netlists as the LNA's load.

LNA_TABLE

The cascade noise figure is an estimate: ngspice has no periodic noise analysis, so `benches/cascade.sp`
combines `.noise` at each static LO phase with a square-wave conversion gain of 2/pi.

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
each instance's own mismatch draw. The merged netlist gave the same AC response as the per-finger one,
and the chain transient runs about three times faster. The build extracts through
`layout/extract.toml`, which names only the two layouts.

## Using it

You need ngspice 45, xschem, Magic, Netgen, KLayout with its Python module, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Builds the cells and runs the chain bench at tt (`CORNER=slow_hot` picks another corner), printing cg_db, power_mw and offset_lo_mv |
| `make test` | The test command: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make netlists` | Netlists the five leaf schematics into `build/netlists/` |
| `make layout` | Draws lna_balun and bias_gen into `build/layout/` |
| `make extracted` | Extracts the two drawn cells and merges their fingers into `build/extracted/` |
| `make pictures` | Redraws `doc/lna_balun.png` and `doc/bias_gen.png` from the layouts |

To run one bench at one corner while you design, use
`signoff sim signoff/rxfe.toml BENCH --corner tt --out build/signoff/NAME -j 1` after `make extracted`.
`.ci/run` installs what it needs, runs `make test` and prints its elapsed time. CI_TIME

## Cells

| Cell | View | Ports |
|---|---|---|
| rxfe | SPICE, `spice/rxfe.spice` | rfin lo_in_p lo_in_n bb_p bb_n vdd vss |
| lna_balun | xschem, Magic script `layout/lna_balun.tcl` | rfin out_p out_n vbn vbp vdd vss |
| bias_gen | xschem, Magic script `layout/bias_gen.tcl` | vbn vbp vmix vcmi vbb vdd vss |
| lo_buffer | xschem | lo_in_p lo_in_n lo_p lo_n vdd vss |
| mixer | xschem | rf_p rf_n lo_p lo_n vmix if_p if_n vss |
| bb_amp | xschem | in_p in_n out_p out_n vcmi vbb vdd vss |
| coil | SPICE, `spice/coil.spice` | a b (L with 0.3 ohm/nH and Q = 10 at 2.44 GHz) |

The coils are L_in = 6.8 nH and L_D = 9 nH, outside the drawn core. Every bench simulates lna_balun and
bias_gen from their extracted layouts, and the other three cells from their schematics.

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
signals with known answers. The headroom bench reads the drawn cells' node voltages and takes each
saturation voltage from a one-device copy held at the same terminal voltages, because extraction
renumbers the devices. Two planted faults must be caught: `tests/faults/startup_disconnected.patch`
(the start-up device's drain on the wrong net, in the schematic and the layout) must fail
bias_startup, and `tests/faults/balun_order_slip.patch` (a CS instance in place of a gate-off copy in
the balun's NMOS row) must fail LVS.

## Open items

`signoff/pending` lists every figure not yet met and every part of the specification not built yet. CI
prints it. At this landing it holds only the parts of the third release: the Python model and its
bench (`rxfe:spec:model_agreement`, `model_bench`), the noise-measure tool, the datasheet and the
planted fault that moves a figure of the model.

## Documents

- `doc/design_review.rst`: the cases found by review of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
