# Planted cases of the rule checks

Each `NAME.txt` here describes one small layout. `generate.py` draws it with
KLayout into `build/tests/cases/rules/NAME.gds` with a top cell `NAME` (the
subfolder `cells/` keeps its name, so that it can stand in for `build/gds`).
The suite `tests/suite/rules.tcl` runs the generator first and then
`checks/substrate_ties.py`, `checks/wide_spacing.py` and
`checks/run_rules.tcl` on its output.

A description holds one command per line, coordinates in um, `#` starts a
comment.

| command | draws |
|---|---|
| `rect LAYER x1 y1 x2 y2` | a rectangle |
| `pair LAYER WIDTH LENGTH SPACE RUN [at X Y] [neighbour W]` | a line LENGTH long and WIDTH high with its lower left corner at X Y (default 0 0), and a second line SPACE above it, RUN long and centred on it (on the 5 nm grid), W high (0.2 um on Metal1 to Metal5, 2 um on the top metals) |
| `place NAME dx dy` | an instance of the cell of `NAME.txt` |
| `orphan` | a second top cell |

LAYER is one of Activ, GatPoly, Cont, Metal1, pSD, NWell, Metal2, Metal3,
Metal4, Metal5, TopMetal1 and TopMetal2. A substrate tie is drawn as the same
rectangle on Activ and pSD, an N+ area as Activ alone.

Most LU.b cases put a 1 um wide tie strip at x = -1 to 0 um, 10 um high, and
an N+ square of 0.5 um at y = -0.25 to 0.25 um, so that every distance is
measured straight along x. For example `lu_inside` has its square from 19.49
to 19.99 um, so its far edge lies 19.99 um from the strip.

Four commands replace the whole file: `text` writes a text file, `truncate
NAME BYTES` the first BYTES of `NAME.gds`, `empty` a GDS library without
cells, and `lyrdb_truncated` a report of the kit's deck cut off inside its
first rule, as `NAME.lyrdb`. A file of `cell NAME GENERATOR PARAMETERS...`
lines is written as a cell list `NAME.tcl` for `checks/run_rules.tcl --cells`
rather than as a GDS.

`kit_deck.py` runs tables of the kit's DRC deck (`run_drc.py`, one part, one
thread) on one GDS in a run folder of its own and reads the report it leaves.
`--marked RULE` and `--clean RULE` name the rules that must carry markers or
none, and `--report FILE` reads a report without running the deck. The report
of a run is copied to `kit.lyrdb` in its run folder. `--flat` runs the deck
flat, so that the markers lie in top-cell places, and `--window X1,Y1,X2,Y2`
counts only the markers wholly inside that box. `kit_survey` places the ten
twins of the comparison 300 um apart for one flat run. A missing
or unreadable report, or a judged rule that the report does not hold, ends
with exit code 2.

`fault.tcl PATCH CELL DIR` copies `layout/` and the `Makefile` to DIR, applies
PATCH there and builds `build/gds/CELL.gds` in the copy with `make`, the way
the sign-off fault runs do.
