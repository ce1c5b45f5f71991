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

Every gain device is built from one unit, an npn13G2 with Nx = 1 at 0.5 mA behind its own 44 ohm rppd ballast. The inward device of a cell has 12 units and carries the gain, the outward device has 7 units and is sized for the collector peak, and the boost has 16 units each way. Each line reaches VDD through a 5 nH choke at its terminated end. The lines and chokes are lumped inductors with a Q of 10 at 10 GHz, outside the active core.

## Results at typical

The table is written by `make sim` from `signoff sim` runs of each bench at the typical corner (tt, 1.2 V, 27 C) on the schematic netlists. Rows with 30 mismatch samples show the worst sample.

<!-- results: written by make sim from the runs of signoff sim -->
<!-- end of results -->

## Use

| command | what it does |
|---|---|
| `make sim` | netlists the cells, runs every bench at typical and writes the table above |
| `make check` | netlists the cells, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints the pending list |

`make check` is the test command that CI runs (`.ci/run`).

The sign-off tool `signoff` is required, as are ngspice 45, xschem, Python 3 with numpy, scikit-rf and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and CAUDA is in that state now: its layout and its behavioural model are not built yet.

## Pins

| pin | kind | range |
|---|---|---|
| rfa, rfb | RF, 50 ohm, DC-blocked on chip | 7 to 13 GHz |
| dir | CMOS input, static | 0 forward (rfa to rfb), 1 reverse |
| iref | reference current into the pin | 2.0 mA from a PMOS source on VDD |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |

## Files

| folder | contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells: bdcell, boost, bias, term, dcblock, decap |
| `src/` | hand-written SPICE levels: core, cauda and the inductor model ind |
| `benches/` | ngspice testbenches, one per figure group, and the shared fixture |
| `meas/` | Python that reduces the bench output to figures, run as each bench's post |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
| `tests/` | unit tests of the measurements and netlists |
