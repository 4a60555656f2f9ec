# hohbal: 2.4 GHz receive front end on IHP SG13G2

hohbal is the receive front end of a wireless microcontroller. It takes the single-ended antenna signal to a
differential baseband voltage for the ADC, with a noise-cancelling CG/CS active balun LNA, a double-balanced
voltage-mode passive mixer driven by CMOS inverter LO buffers, and a resistively loaded baseband amplifier
with common-mode feedback. One bias generator sets every current and holds the LNA output common mode with
a replica loop. The chain runs from one supply of 1.08 to 1.32 V with sg13_lv devices only, over -40 to 85 C.

```
            L_in                 L_D (floating)
 rfin ──┬───┤├── vss         ┌─────┤├─────┐
        │                    │            │
        └──► lna_balun ──────┴ lna_p  lna_n ┴──► mixer ══ if_p/if_n ══► bb_amp ══ bb_p/bb_n ══► ADC (1 pF each)
               ▲    ▲                              ▲    ▲                  ▲    ▲
              vbn  vbp                          lo_p   lo_n              vcmi  vbb
               │    │                              ▲    ▲                  │    │
             bias_gen ──────── vmix ──► mixer    lo_buffer ◄── lo_in_p, lo_in_n
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads), simulated in
ngspice by `signoff run signoff/rxfe.toml` in the CI run of this landing (`.ci/run` on a clean clone).
The balance and offset rows are mean plus 3 sigma of 30 fixed-seed mismatch samples at each corner. Nothing
here is from a drawn layout yet.

RESULTS_TABLE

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
`.ci/run` installs what it needs, runs `make test` and prints its elapsed time. CI_TIME_SENTENCE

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

PENDING_LIST

## Documents

- `doc/design_review.rst`: the cases found by review of the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
