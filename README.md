# manlo

manlo is a capacitor-less low-dropout regulator on IHP SG13G2. It holds 1.2 V at 0 to 10 mA from a harvested rail that sags from 3.3 V to 1.4 V, with 100 pF of `cap_cmim` on chip, 3.3 V devices only (`sg13_hv_nmos`, `sg13_hv_pmos`) and an `rppd` feedback divider. The 100 pF array is the whole output capacitance, and the phase margins are given for a load that adds no capacitance of its own. Every cell is drawn by our own Magic Tcl generators, simulated in ngspice with the kit's models and signed off by `signoff`.

## Set-up

On a fresh machine with the tools below:

```
make
make check
```

`make` writes the GDS of every drawn cell to `build/gds/`, the netlists of the xschem schematics to `build/schematic/`, copies the kit's `.spiceinit` beside the benches and prints the sizing report. The hand-over views (symbol, LEF, Verilog-A model, datasheet) are not built yet. `make check` runs our own tests and then `signoff run` on every configuration in `signoff/`. The wall time of every test case is written to `build/tests/times.txt`. `.ci/run` installs what is missing, runs `make check` and prints the open items.

## Tools

| tool | use |
|---|---|
| `signoff` | sign-off of every cell and of the LDO (`signoff help`) |
| ngspice | benches and characterisation |
| Magic | layout generators, GDS |
| netgen | LVS, called by `signoff` |
| KLayout and its Python module (`$PYTHON_EXE`) | own structure checks, the kit's DRC deck |
| xschem | schematics and symbols, netlisted in batch mode with a HOME of its own under `build/xschem/`; the schematic pictures need `xvfb-run` |
| tclsh 8.6 with tcllib | test runner, structure check driver, sizing script |
| `PDK_ROOT` holding `ihp-sg13g2` | models, Magic technology, DRC decks |

`PDK=ihp-sg13g2` must be set. The Makefile exports it, because the machine's default kit is another one.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of unmet figures and of every part of the design not built yet.

## Folders

| folder | contents |
|---|---|
| `layout/primitives/` | one Magic Tcl generator per primitive |
| `layout/lib/` | shared drawing helpers |
| `layout/cells.tcl` | the cells that `make` builds and their parameters |
| `schematic/` | xschem schematics of the amplifier and the LDO top with `xschemrc` and the symbols, and SPICE schematics of the primitive cells, written apart from the layouts |
| `bench/` | ngspice benches |
| `checks/` | own layout checks (KLayout Python: the structure checks with one file per cell family in `checks/families/`, and the rule scripts), comparison scripts, and the check that every deck runs ngspice on one thread |
| `sizing/` | sizing script and its library, sizes in `sizing/design.tcl` (doc/sizing.md), the mirror study |
| `model/` | Verilog-A model of the LDO (not built yet) |
| `cace/` | CACE datasheet source (not built yet) |
| `lef/` | committed LEF (not built yet) |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | design notes, design review table, bench rules |
| `tests/` | `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted bugs, `suite/` test lists |
| `build/` | everything generated, never committed |

## Make targets

| target | does |
|---|---|
| `make` | GDS of every drawn cell in `build/gds/`, its picture in `doc/pictures/`, the schematic netlists in `build/schematic/`, the kit's `.spiceinit` beside the benches, the sizing report |
| `make netlists` | `build/schematic/error_amp.spice` and `build/schematic/ldo.spice` from the xschem schematics, each a `.subckt` holding every subcircuit it uses |
| `make doc/pictures/NAME_sch.png` | the picture of `schematic/NAME.sch` for the documents, under `xvfb-run`; not run by `make` |
| `make sizing` | the sizing report: DC balance and input error, loop poles and margins at 60 points and both sides of every mode boundary, the reference thesis's loop forms at every point, pass width, the step model's load steps and start-up, budget and fault prediction, also in `build/sizing/report.txt`; fails on a miss that has no `manlo:sizing:` row in `signoff/pending` |
| `make crossings` | the same report at eight cross corners in `build/sizing/crossings.txt`, margin and input error judged under `manlo:crossing:` rows; not run in CI |
| `make structure` | own structure checks on the built GDS |
| `make rules` | own rule scripts (substrate tie distance, wide-line spacing) on the built GDS |
| `make test` | own tests, ending in `N passed, N failed` |
| `make check` | `make test`, then `signoff run` on `signoff/primitives.toml` and `signoff/ldo.toml` |
| `make mc`, `make datasheet` | not built yet (listed in `signoff/pending`) |

## Status

The pass array, both guard rings, the isolated-well follower, the common-centroid input pair (two instances), the cascoded bias mirrors (1:1 and 1:4 of each polarity), the 100 pF `cap_cmim` array and the 1.2 Mohm `rppd` divider ladder (each with a small instance) are drawn and pass DRC, extraction and their rows in `signoff/primitives.toml`, described in `doc/primitives.md`. The rings' LVS waits on the sign-off command, which refuses a cell with no device, and our structure check stands in for it by tracing each ring's taps to their port through the drawn metal. The LDO's rows and benches are not built yet, and each stands in `signoff/pending`.

The error amplifier and the LDO top are entered in xschem and closed at DC on the schematic (`doc/amplifier.md`). The transient paths are not drawn yet. On the schematic at the three locked corners the block draws 1.375 uA to 1.605 uA at no load and 1.4 V, its output error at 1.4 V and 10 mA is +0.004 % to +0.009 % with nominal devices and -0.804 % to +0.665 % as mean plus and minus 3 sigma of 40 mismatch samples, and the amplifier's input error stays within -0.019 mV to +0.421 mV at 0, 100 uA, 1 mA and 10 mA at both supply ends (`signoff run signoff/ldo.toml` in `bash .ci/run` at commit d75fa5f). Dropout at 10 mA is 82.0 mV to 130.2 mV and line regulation 0.073 mV/V (`tclsh checks/supply_sweeps.tcl` at commit d75fa5f), standing in for the two rows whose benches signoff refuses, because they set `vin` themselves. Every row stays in `signoff/pending` until the layout exists.

The sizing script shows 45° or more of phase margin and less than 1 mV of systematic input error at all 60 points (three corners, both supply ends, ten loads) and at every mode boundary, with 65.43° and 0.1585 mV at the worst point, slow_hot, 3.3 V, no load (`make sizing` at commit bd31e1d). These are the model's figures. On the schematic the margin falls below 45° at -40 °C, 3.3 V and 10 mA. The script's step model of `vout`, the pass gate and `vout1` with both transient paths keeps every undershoot of the load-step table within 150 mV (worst 147.49 mV at slow_hot, 1.4 V), every start-up overshoot within 58.42 mV and every final error within +1.818 %, with a budget of 9.97 uA to 10.19 uA at no load (`make sizing` at commit cbd205c). The sizes and their reasons are in doc/sizing.md. In the model every margin at the cross corners reaches 45°, while two points at ff, 125 °C, 3.3 V (1.5798 mV) and the no-load point at sf, 125 °C, 3.3 V (1.0560 mV) miss the input-error limit, and the full load step at ss, 125 °C with the best-case passives and 1.4 V falls 154.69 mV, past its 150 mV (`make crossings` at commit bd31e1d, each listed in `signoff/pending`). The step model's second simulation, an ngspice transient with the kit's devices, gives 160.5 mV for the full step at slow_hot, 1.4 V, where the model gives 147.5 mV (`tclsh tests/cases/sizing/step_sim.tcl sizing/lib/step.tcl OUT` at commit a598bfa), and it stands in `signoff/pending` as `manlo:sizing:second_sim_undershoot` until the drawn transient paths meet the row. The model's start-up at 3.3 V holds `vout` on the start-up comparator's threshold instead of at its regulated level, because the model counts the amplifier outputs' drain dependence twice (doc/sizing.md, "Start-up", listed as `manlo:case:startup_holds_high`).

Every ngspice run is one thread (`set num_threads=1` before the first analysis of every deck, checked by `tests/suite/threads.tcl`), because ngspice otherwise starts two threads for each run and two runs on two cores fight for them.
