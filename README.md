# CAUDA

CAUDA is a switchless bidirectional amplifier for the 7 to 13 GHz element path of a phased-array transmit/receive chip on IHP SG13G2. It replaces the two amplifiers and SPDT switches that normally recover the loss of a passive phase shifter. Two identical two-cell bidirectional distributed stages sit on either side of a gain-boost stage, so the gain of the three sections multiplies instead of adding. The direction is chosen by bias alone: the static pin DIR turns on one npn13G2 of each antiparallel pair and holds the other's base at ground, and the same artificial lines carry the signal either way.

```
            stage A                                              stage B (stage A mirrored)
 rfa -|dcblock|-  outer line A  -L/2-+-L-+-L/2- term      term -L/2-+-L-+-L/2-  outer line B  -|dcblock|- rfb
                          bdcell A1  |  bdcell A2          bdcell B2  |  bdcell B1
                  inner line A  term -L/2-+-L-+-L/2- x -|boost|- y -L/2-+-L-+-L/2- term  inner line B
                                                         |
                            bias: iref, dir -> vbf, vbr (to every bdcell and the boost)
```

Every gain device is built from one unit, an npn13G2 with Nx = 1 at 0.5 mA behind its own 44 ohm rppd ballast. The inward device of a cell has 12 units and carries the gain, the outward device has 7 units and is sized for the collector peak, and the boost has 16 units each way. Each line reaches VDD through a 5 nH choke at its terminated end and a 9.9 ohm feed resistor in its termination cell, which holds the line 70 to 120 mV below VDD, so that the collector swing past compression stays clear of 1.6 V. Each tap's padding capacitor is 100 fF less the wiring that the drawn core puts on the tap. The lines and chokes are lumped inductors with a Q of 10 at 10 GHz, outside the active core.

The active core is drawn in Magic as one cell, mirror-symmetric about the boost, in 452 by 251 um (113,400 um2, from the LVS of `signoff/core.toml`). Every leaf lands its vss and vdd on TopMetal1 strips, and TopMetal2 straps at most 26 um wide, 5 um clear of each other and of the risers, join them to vss pins on all four edges of the core and to vdd pins on its top and bottom edges, which the level above joins. Each ballast of the gain cells returns to its cell's strip through its own cuts into a via'd rail. The reference in the bias cell is a row of four gain units between two dummies, and it takes its ground from one strap that joins the gain cells' strap under the boost and carries nothing else. Every inductor node and every choke pin leaves on a TopMetal2 riser to a pin on the core's top or bottom edge, clear of the termination MIMs. Every capacitor plate reaches its line through via arrays, and every base resistor is 2 um wide and hangs from its coupling capacitor's tap, because the resistance extraction joins a device's bases at the resistor's end. The whole-amplifier benches simulate the core extracted with wiring capacitance, and the core's own configuration extracts it with wiring resistance too.

![core layout](doc/core_layout.png)

## Results at typical

The table is written by `make sim` from `signoff sim` runs of each bench at the typical corner (tt, 1.2 V, 27 C) on the core and leaves extracted with wiring capacitance. Rows with 30 mismatch samples show the worst sample. The figures with wiring resistance are in the datasheet.

<!-- results: written by make sim from the runs of signoff sim -->
| Row | Bench | Figure | Typical | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|
| bdcell_vc_peak | bdcell | vc_peak_v | 1.297 | at most 1.6 | V | extracted |
| bdcell_gm_spread | bdcell | gm_in_ms | 0.01796 (sigma/mean of 30 samples) | at most 0.05 |  | extracted |
| mirror_error | bias | mirror_error_pct | 0.09683 | at most 6 | % | extracted |
| bias_vc_rise | bias | vc_rise_v | 0.1449 | at most 0.16 | V | extracted |
| boost_gm_spread | boost | gm_xy_ms | 0.01076 (sigma/mean of 30 samples) | at most 0.05 |  | extracted |
| p1db_fwd | compress | p1db_fwd_dbm | -1.981 | at least -15 | dBm | extracted |
| p1db_rev | compress | p1db_rev_dbm | -1.982 | at least -15 | dBm | extracted |
| vc_peak | compress | vc_peak_v | 1.348 | at most 1.6 | V | extracted |
| function_tt | function | gain_min_db | 16.27 | at least 9 | dB | extracted |
| function | function | gain_min_db | 16.27 | at least 9 | dB | extracted |
| ind_q | ind | q_10g | 10 | at least 9.99 and at most 10.01 |  | model only |
| match_gain | match | s21_delta_db | 0.2387 (worst of 30 samples) | at most 1 | dB | extracted |
| match_phase | match | s21_delta_deg | 0.9167 (worst of 30 samples) | at most 10 | deg | extracted |
| match_gain_dir_levels | match | s21_delta_db | 0.2386 (worst of 30 samples) | at most 1 | dB | extracted |
| match_phase_dir_levels | match | s21_delta_deg | 0.9166 (worst of 30 samples) | at most 10 | deg | extracted |
| model_s21 | model | s21_error_db | 0.0224 | at most 0.5 | dB | extracted |
| model_gain | model | model_s21_min_db | 16.3 | at least 9 | dB | extracted |
| nf_fwd | noise | nf_fwd_db | 6.599 | at most 6 (stretch) | dB | extracted |
| nf_rev | noise | nf_rev_db | 6.592 | at most 6 (stretch) | dB | extracted |
| overdrive_margin | overdrive | overdrive_margin_db | 7.85 | at least 6 | dB | extracted |
| s21_fwd | sparam | s21_fwd_db | 16.28 | at least 9 | dB | extracted |
| s21_rev | sparam | s21_rev_db | 16.33 | at least 9 | dB | extracted |
| flat_fwd | sparam | ripple_fwd_db | 1.515 | at most 3 | dB | extracted |
| flat_rev | sparam | ripple_rev_db | 1.513 | at most 3 | dB | extracted |
| s11_fwd | sparam | s11_fwd_db | -16.61 | at most -7 | dB | extracted |
| s22_fwd | sparam | s22_fwd_db | -21.18 | at most -7 | dB | extracted |
| s11_rev | sparam | s11_rev_db | -16.67 | at most -7 | dB | extracted |
| s22_rev | sparam | s22_rev_db | -21.21 | at most -7 | dB | extracted |
| s12_fwd | sparam | s12_fwd_db | -72.82 | at most -30 | dB | extracted |
| s12_rev | sparam | s12_rev_db | -72.82 | at most -30 | dB | extracted |
| k_fwd | sparam | k_fwd_min | 9.939 | at least 1 |  | extracted |
| k_rev | sparam | k_rev_min | 9.898 | at least 1 |  | extracted |
| idd | supply | idd_ma | 29.14 | at most 64 | mA | extracted |
| iref_headroom | supply | iref_headroom_v | 0.3265 | at least 0.15 | V | extracted |
| mirror_error_dir_levels | supply | mirror_error_pct | 0.0944 | at most 6 | % | extracted |
| switchover | switchover | settle_ns | 17 | at most 100 (stretch) | ns | extracted |
| switch_vc_peak | switchover | vc_switch_peak_v | 1.267 | at most 1.6 | V | extracted |
| s21_tempco | tempco | s21_drift_db | 0.2099 | at most 1.5 | dB | extracted |
| unit_current | units | unit_error_pct | 0.3013 | at most 3 | % | extracted |
<!-- end of results -->

## Use

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, builds the netlists and layouts, runs every bench at typical side by side and writes the table above and the datasheet plots |
| `make check` | installs the Python packages, builds the netlists and layouts, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints the pending list |
| `make layout` | draws every leaf and the core from their Magic scripts into `build/layout/` |
| `make picture` | writes the picture of the core layout in `doc/` |
| `make crossings` | runs the shortest benches and the overdrive bench once at the corner crossings outside CI, side by side |
| `make touchstone` | runs the sparam bench at the four corners, three at once, and copies its Touchstone files to `build/touchstone/` (for example `cauda_tt_fwd.s2p`) |
| `make plots` | does what `make touchstone` does, runs the noise bench at the four corners and the switchover bench at typical, and writes their plots in `doc/` |
| `make risers` | extracts the core with wiring resistance and prints each inductor node's riser resistance, from its pin to the devices it feeds, then extracts bdcell, boost and bias the same way and prints each capacitor plate's stack to its line pin, each coupling capacitor's path to its bases and each emitter's landing on its ballast, against their budgets |
| `make model` | compiles the Verilog-A model `model/cauda.va` with OpenVAF into `build/model/cauda.osdi` |
| `make model-table` | fits the model and runs it beside the transistors at the four corners, and writes the agreement table in `doc/` |
| `make rows` | tabulates every row of the last `signoff run signoff/cauda.toml` at typical and at its worst corner for the datasheet |
| `make sweep` | fits the model at typical and sweeps its compression from 7 to 13 GHz and -40 to +5 dBm in both directions, into a table and a plot in `doc/` |

`make check` is the test command that CI runs (`.ci/run`).

The sign-off tool `signoff` is required, as are ngspice 45, xschem, Magic, netgen, OpenVAF, Python 3 (make installs numpy, scikit-rf, pytest, matplotlib and KLayout's Python module from `requirements.txt`), and the IHP SG13G2 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Pins

| pin | kind | range |
|---|---|---|
| rfa, rfb | RF, 50 ohm, DC-blocked on chip | 7 to 13 GHz |
| dir | CMOS input, static, buffered in the bias cell | 0 forward (rfa to rfb), 1 reverse, up to 0.3 V inside either rail |
| iref | reference current into the pin, proportional to absolute temperature | 2.0 mA at 27 C (1.69 mA at -20 C, 2.38 mA at 85 C) from a PMOS source on VDD |
| vdd | supply, TopMetal2 pins on the top and bottom edges of the core, which the level above joins | 1.14 to 1.26 V |
| vss | ground, TopMetal2 pins on all four edges of the core, which the level above joins | |

## Files

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells: bdcell, boost, bias, term, dcblock, decap |
| `layout/` | one Magic Tcl script for each leaf and for the core, the kit devices they place, the layout picture and the riser resistance of the extraction |
| `src/` | hand-written SPICE levels: core, cauda and the inductor model ind |
| `benches/` | ngspice testbenches, one per figure group, the shared fixture and sources, and the crossing corners |
| `meas/` | Python that reduces the bench output to figures, run as each bench's post, and draws the plots |
| `model/` | the Verilog-A model of the whole amplifier, its fit from the block decks, the model bench, the compression sweep and the agreement table |
| `signoff/` | the sign-off configurations (the whole amplifier, the core and each leaf), the locked limits and the pending list |
| `doc/` | datasheet, corner crossings, design review and design failures |
| `tests/` | unit tests of the measurements and netlists, and the planted faults |
