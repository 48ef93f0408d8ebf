# Rule checks

Two groups of the kit's DRC rules are also checked by scripts of our own: the latch-up rule LU.b and the wide-line spacing rules of the metal stack. The kit's deck reads both more loosely than the rule text (see the differences below), and our scripts print the figure behind each verdict, the farthest N+ from a tie and the least space beside a wide line, whether the cell passes or not. Both scripts read one GDS with KLayout and work on its top cell flattened, so shapes in instances count like any other.

`tclsh checks/run_rules.tcl` runs both scripts on the GDS of every cell in the cell list (`--cells FILE`, by default the list that `make` builds from, and `--gds DIR`, by default `build/gds`). A single GDS is checked with `$PYTHON checks/substrate_ties.py GDS` or `$PYTHON checks/wide_spacing.py GDS`. Each prints its figures, one `fail:` line per finding and a last `verdict:` line.

| exit code | verdict | meaning |
|---|---|---|
| 0 | passes | no finding |
| 1 | fails, N finding(s) | at least one finding |
| 2 | cannot run | missing or unreadable GDS, no top cell or more than one, or a script error |

A cell list run fails when any cell fails or cannot be checked, and a cell whose GDS is missing fails. It cannot run when the cell list cannot be read or holds no cell. Empty layers are no fault for these rules, and both scripts list which of their layers held shapes.

## LU.b, substrate ties

Every part of an N+ area outside a well must lie within 20 um of a substrate tie. An N+ area is Activ that is neither under pSD nor inside NWell, and a tie is Activ under pSD outside NWell, as the kit derives them. A tie needs no contact for either.

The script grows the ties by exactly 20 um and subtracts them from the N+ areas. Growing is done as a true circle, each convex piece of a tie grown with round corners on 1024 steps, so a tie reaches 20 um in every direction. What is left of an N+ area is a finding, even where the rest of the same area is in reach. The farthest distance is then found by bisection on the grown distance to 1 nm, for every area with a finding and for the cell as a whole, along with the place where N+ is left last. For example the planted `lu_long`, an N+ strip from 5 um to 30 um beside a tie strip, reports

```
farthest N+ from a tie = 30.000 um at (29.999, -0.250)-(30.000, 0.250)
fail: N+ area (5.000, -0.250)-(30.000, 0.250) lies up to 30.000 um from the nearest substrate tie, 5.000 um2 of it over (20.000, -0.250)-(30.000, 0.250) beyond 20 um
```

A cell with N+ and no tie at all fails every N+ area.

The kit's deck differs in three ways.

- It flags an N+ area only when no part of it touches the grown ties, so an area that reaches past 20 um only in part passes (`lu_outside`, `lu_long`).
- It grows the ties in 0.5 um steps with octagon corners. The octagon reaches 20 um along the axes and the diagonals but up to 21.65 um (20 um / cos 22.5°) in between, so `lu_diagonal`, whose nearest corner lies 20.998 um from the tie at about 22.5°, passes there.
- It also takes nSD:block out of the N+ areas and PWell:block and the DigiSub edge out of the p-well. Our script does not read those layers, which none of our cells draws. Note that p+ under PWell:block would count as a tie here.

## Wide-line spacing

The space beside a wide line must be at least the value below wherever the two run parallel for more than the given length.

| rule | layer | line wider than | parallel run above | least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e (Mn.e) | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f (Mn.f) | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

TopMetal1 has no such rule, and the script says so on every run rather than passing over it.

The wide part of a layer is what survives shrinking and growing it again by half the width, so a line of exactly 0.3 um is not wider than 0.3 um. The script then takes every space and notch of the merged layer, measured square to the edges, out to twice the least space or the least space plus 1 um, whichever is larger. A pair of edges counts when one of them runs along a side of a wide part for more than the run limit, and it is a finding when its space is below the limit. The least space of every rule is printed even when it passes, and the worst violation is the one furthest below its own limit over all layers, so 0.20 um on Metal3 (0.04 um short) is worse than 0.19 um on Metal1 (0.03 um short).

The kit's deck checks the separation between the layer and its own wide part. That leaves a space between two lines that are both wide unmarked: `m1_both_wide`, two 0.5 um lines 0.215 um apart over 5 um, passes the kit's M1.e, and at 0.1 um it is marked by M1.b only. Our script fails it. The kit's TM2.bR also leaves out inductor areas and runs only with its recommended rules on (the default), and our script reads no inductor layer.

## Test cases

The suite `tests/suite/rules.tcl`, run with `tclsh tests/run.tcl tests/suite/rules.tcl`, draws the planted cases with `tests/cases/rules/generate.py` (its drawing commands are described beside it) and checks them. Unless the drawing says otherwise, an LU.b case measures along x from a 1 um tie strip to a 0.5 um N+ square.

| case | drawing | our script | kit's deck |
|---|---|---|---|
| `lu_inside` | far edge 19.99 um from the tie | passes, 19.990 um | clean |
| `lu_at_limit` | far edge 20.00 um | passes, 20.000 um | clean |
| `lu_outside` | far edge 20.01 um, near edge 19.51 um | fails, 20.010 um | clean |
| `lu_beyond` | near edge 20.01 um | fails, 20.510 um | LU.b |
| `lu_long` | N+ strip from 5 um to 30 um | fails over 20 um to 30 um | clean |
| `lu_in_well` | N+ at 40 um inside NWell, N+ at 10.5 um outside | passes, 10.500 um | clean |
| `lu_partial_well` | N+ from 18 um to 22 um, NWell from 19.5 um | passes, 19.500 um | clean |
| `lu_well_tie` | p+ in NWell 3.5 um from the N+, the real tie 29.5 um | fails, 30.000 um | LU.b |
| `lu_diagonal` | near corner 20.998 um off the tie's corner at about 22.5° | fails, 21.653 um | clean |
| `lu_ring` | tie ring round a 30 um hole, 10 um N+ in its middle | passes, 15.000 um | clean |
| `lu_worst_first`, `lu_worst_last` | N+ at 24 um and 26 um, the worse one drawn first or last | fails, 26.000 um at the worse one | LU.b |
| `lu_no_tie` | N+ and no tie | fails | LU.b |
| `m1_space_under`, `m1_space_at` | 0.5 um line, space 0.215 um or 0.22 um | fails, passes | M1.e, clean |
| `m1_width_at`, `m1_width_over` | 0.3 um or 0.305 um line at 0.215 um | passes, fails | clean, M1.e |
| `m1_run_at`, `m1_run_over` | run 1 um or 1.005 um at 0.215 um | passes, fails | clean, M1.e |
| `m1_notch` | the same space as a notch of one shape | fails | M1.e |
| `m1_both_wide` | two 0.5 um lines at 0.215 um | fails | clean |
| `m1f_*` | 10.005 um line and run at 0.595 um, and at 0.6 um, at width 10 um, at run 10 um | fails, then passes three times | M1.f, then clean |
| `m3_*`, `m3f_*` | as for Metal1 with 0.39 um, 0.24 um and 0.235 um | as for Metal1 | M3.e and M3.f as for Metal1 |
| `m2_space_under`, `m4_space_under`, `m5_space_under` | 0.5 um line at 0.235 um | fails | M2.e, M4.e, M5.e |
| `tm2_*` | 6 um line, run 55 um at 4.995 um, and at 5 um, at width 5 um and 5.005 um, at run 50 um and 50.005 um | fails at 4.995 um, 5.005 um and 50.005 um, passes otherwise | the same with TM2.bR |
| `tm1_not_checked` | TopMetal1 lines 2 um apart | passes, no rule | clean |
| `wide_worst_first`, `wide_worst_last` | spaces of 0.20 um and 0.21 um, the worse one drawn first or last | fails, worst 0.200 um at the worse one | M1.e |

Each script also fails with `cannot run` on a missing file, a text file, a truncated GDS, a GDS without cells and one with two top cells, and the cell list runs fail on planted stand-ins for the cells (`cells/`), on a folder without the GDS and on a missing or garbled cell list. The reports of the kit's deck are read by `tests/cases/rules/kit_deck.py`, which fails on a missing, garbled or truncated report.

## Comparison with the kit's deck

The kit's column of the table above comes from one run of the deck per planted case at commit fb6aa51, `$PYTHON tests/cases/rules/kit_deck.py build/tests/cases/rules/NAME.gds --run-dir build/tests/rules_kit_survey/NAME --table latchup --table metal1 --table metaln --table topmetal2 --clean LU.b`, which lists every rule with markers. Our script and the kit's deck agree on every case except `lu_outside`, `lu_long` and `lu_diagonal` (LU.b, by the deck's design above) and `m1_both_wide` (M1.e). The suite keeps one twin on each side of the limit for LU.b, M1.e, M3.e and TM2.bR, and the two differences `lu_long` and `m1_both_wide`, as `kit_*` cases. It runs the deck only once for them, flat, on `kit_survey`, which places the ten twins 300 um apart, and judges each twin by the markers inside its own window (`--window`). That run marks LU.b, M1.e, M3.e and TM2.bR once each, at `lu_beyond`, `m1_space_under`, `m3_space_under` and `tm2_space_under`.

On the 14 cells that `make gds` builds at commit fb6aa51, the same tables of the deck mark no rule at all (`$PYTHON tests/cases/rules/kit_deck.py build/gds/CELL.gds --run-dir build/tests/rules_kit_cells/CELL --table latchup --table metal1 --table metaln --table topmetal2 --clean LU.b --clean M1.e --clean M1.f --clean M2.e --clean M2.f --clean M3.e --clean M3.f --clean M4.e --clean M4.f --clean M5.e --clean M5.f --clean TM2.bR` for each cell), and `tclsh checks/run_rules.tcl` passes all 14 with these figures.

| cell | farthest N+ from a tie | least space beside a wide line |
|---|---|---|
| `pass_array` | no N+ outside a well | 0.670 um (M1.e), 0.850 um (M2.e) |
| `guard_ring_sub`, `guard_ring_nwell` | no N+ outside a well | nothing within 1.22 um |
| `follower_iso` | 4.760 um | 0.580 um (M1.e), 0.600 um (M3.e) |
| `diff_pair_cc` | 12.780 um | 0.800 um (M1.e), 0.400 um (M3.e), 0.500 um (M4.e) |
| `diff_pair_cc_small` | 5.700 um | 0.800 um (M1.e), 0.400 um (M3.e) |
| `cascode_mirror_n1` | 12.440 um | 0.800 um (M1.e), 0.400 um (M3.e) |
| `cascode_mirror_n4` | 13.690 um | 0.800 um (M1.e), 0.400 um (M3.e) |
| `cascode_mirror_p1`, `cascode_mirror_p4` | no N+ outside a well | 0.800 um (M1.e), 0.400 um (M3.e) |
| `cmim_array` | no diffusion | 1.000 um (M5.e and M5.f) |
| `cmim_array_small` | no diffusion | 1.000 um (M5.e) |
| `rppd_ladder`, `rppd_ladder_small` | no N+ outside a well | 1.090 um and 1.100 um (M1.e) |

The planted fault `metal_spacing_cut` draws the source bus of `pass_array` down to 0.2 um above the upper gate line, which makes the bus 10.685 um wide. Built in a copy of the project at commit fb6aa51 (`tclsh tests/cases/rules/fault.tcl tests/faults/metal_spacing_cut.patch pass_array build/tests/rules_fault`), `checks/wide_spacing.py` fails M1.e and M1.f with a space of 0.200 um over a 124.300 um run, worst M1.f at 0.400 um below its limit. The kit's deck with the tables `metal1` and `metaln` marks the same edge pair once under M1.e and once under M1.f and leaves M1.b clean.

`taskset -c 4,5 tclsh tests/run.tcl tests/suite/rules.tcl` runs its 91 cases in 39 s of wall time at commit 1178206, of which the two runs of the kit's deck (the survey and the faulted `pass_array`) take about 10 s. With one run of the deck for each twin the suite took 66 s to 83 s.
