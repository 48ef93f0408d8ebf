# Planted cases of the structure checks

Each `NAME.txt` here describes one small layout. `generate.py` draws it with
KLayout into `build/tests/cases/structure/NAME.gds` with a top cell `NAME`
(the subfolders `cells/` and `fault/` keep their names, so a folder can stand
in for `build/gds`). The suite `tests/suite/structure.tcl` runs the generator
first and then the checks on its output.

A description holds one command per line, coordinates in um, `#` starts a
comment.

| command | draws |
|---|---|
| `rect LAYER x1 y1 x2 y2` | a rectangle |
| `erase LAYER x1 y1 x2 y2` | a window cut out of everything on LAYER |
| `ring sub\|nwell x1 y1 x2 y2 [isolate] [net NAME\|bare]` | a tap ring outside the box: a 0.5 um band of Activ and Metal1, pSD (sub) or NWell (nwell) 0.3 um beyond it, contacts at 0.34 um pitch on the band's centre line starting at every corner; `isolate` adds nBuLay under box and ring. The band's Metal1 is labelled `vss` (sub) or `vdd` (nwell) at the middle of its lower side, or NAME, or not at all with `bare` |
| `comb x y FINGERS W L [top\|bottom\|both\|none] [thick]` | one device row at x y: Activ W high, FINGERS gates L long, poly straps with one contact per finger at the named ends, a 0.3 um Metal1 gate line over each strap's contacts and a Metal1 bar joining the lines 0.3 um to 0.6 um left of the row, ThickGateOx over it with `thick` |
| `label LAYER NAME x y` | a label NAME on LAYER's text datatype 25 (Metal1 8/25, Metal2 10/25) |
| `contact drop x y` | removes the contact centred at x y |
| `contact move x y dx dy` | moves the contact centred at x y |
| `unit x y W L GATE LEFT RIGHT [p] [up DY]` | one matched device with its Activ corner at x y: Activ W high, one GatPoly stripe L long with a contact below the Activ, a contact in each 0.6 um diffusion, ThickGateOx over it, pSD over it with `p`. GATE, LEFT and RIGHT name the nets. `up` moves the device by DY but keeps it on the tracks of row y |
| `ports NET ...` | a label with the net's own name on each net's spine |
| `port NET TEXT` | a label TEXT on the spine of NET |
| `place NAME dx dy` | an instance of the cell of `NAME.txt` |
| `orphan` | a second top cell |

The units of a cell are wired by net name. Each contact gets a Metal1 strip
down to a Metal2 track under its row, 1.5 um below y and 0.6 um apart, one
track per net in the order the nets first appear. The tracks of a net end on
one Metal3 spine left of the leftmost unit, 1 um out and 0.8 um apart, and
the port labels go on the spines (Metal3 30/25). A net without a label is
internal, as `ref` and `out` are in the mirrors.

Three commands replace the whole file: `text` writes a text file, `truncate
NAME BYTES` the first BYTES of `NAME.gds`, and `empty` a GDS library without
cells. A file of `cell NAME GENERATOR PARAMETERS...` lines is written as a
cell list `NAME.tcl` for `checks/run_structure.tcl --cells` rather than as a
GDS.

LAYER is one of Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3,
pSD, NWell, nBuLay and ThickGateOx. Only labels in the top cell are ports to the
checks, so a cell that places another one labels its ports again. A ring
whose centre line is a whole number of pitches a side (for example the
9.7 um box, 10.2 um = 30 pitches) has 0.18 um gaps all round, which the gap
cases start from.

`cut.py IN OUT EDIT ...` works on a cell that `make` built rather than on a
description. It writes a flattened copy of IN with the edits applied in turn
and keeps only the top cell's labels.

| edit | does |
|---|---|
| `LAYER` | erases the whole layer |
| `LAYER@x1,y1,x2,y2` | erases what lies inside the window |
| `LAYER+x1,y1,x2,y2` | draws a rectangle |
| `label:NAME@x,y` | moves the top cell's label NAME to x y on its own layer |

LAYER is one of Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD, SalBlock,
MIM, Metal5, EXTBlock, TopVia1, TopMetal1, PolyRes and Vmim. An erase that
finds nothing, or a label that is missing or labelled twice, stops the script
with an error. The suite uses it to cut the ties and gate lines of the real
`follower_iso` and `pass_array`, and to plant faults in copies of
`cmim_array_small` and `rppd_ladder_small`. Because the descriptions cannot
draw MIM or PolyRes, the capacitor arrays and ladders have no description in
`cells/`, and the suite copies their built GDS there before the run over the
cell list.

The faults in `cmim_array_small` are placed on unit_1_1 at (12.2, 12.2). Its
straps to the neighbours cross the gaps at y = 12.2 and x = 12.2. Between the
top plates (TopMetal1) the gap runs from 4.8 to 7.4, and between the bottom
plates (Metal5) from 5.6 to 6.6, so a window over the middle of a gap cuts one
strap and nothing else. Cutting both top straps leaves the top plate floating,
and a TopVia1 drawn inside the unit then shorts it to the bottom plate.

The faults in `rppd_ladder_small` use the unit places of its two rows: units
on a 2 um pitch from x = 0 to 14, row 0 at y = 0 and row 1 at y = 6.86, with
the heads 2.28 um above and below a unit's centre. The tap label sits on the
Metal1 link at (5, 4.58) after unit 10. Moved to (7, 9.14) it lands after
unit 9, and moved to (3, 9.14) after unit 11. The right dummy of row 1 is
erased with the window 13.3, 4.25 to 14.7, 9.47.

`fault_array_cells.tcl` is a cell list for the run over the two small cells
with one planted fault each, written by the suite into
`build/tests/cases/structure/fault_arrays/`.
