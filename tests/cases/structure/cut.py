"""Writes a flattened copy of a built GDS with shapes of some layers erased.

Usage: cut.py IN OUT LAYER[@X1,Y1,X2,Y2] ...  A bare LAYER erases the whole layer,
a window erases what lies inside it (um). The top cell's labels are kept.
"""

import sys

import klayout.db as db

LAYERS = {
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
}


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__.strip())
    source, target = sys.argv[1:3]
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{source}: expected one top cell, found {len(tops)}")
    top = tops[0]

    # a subcell's labels are no ports of the top cell, so they must not land there
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(index).erase(shape)
    top.flatten(True)

    for spec in sys.argv[3:]:
        name, _, window = spec.partition("@")
        if name not in LAYERS:
            raise SystemExit(f"unknown layer {name}, one of {', '.join(LAYERS)}")
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            raise SystemExit(f"{source} has no {name}")
        shapes = top.shapes(index)
        if not window:
            erased = shapes.size()
            shapes.clear()
        else:
            x1, y1, x2, y2 = (float(value) for value in window.split(","))
            cut = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
            region = db.Region(shapes)
            kept = region - cut
            erased = (region & cut).count()
            shapes.clear()
            shapes.insert(kept)
        if erased == 0:
            raise SystemExit(f"{spec}: nothing to erase in {source}")
        print(f"{spec}: erased {erased} shape(s)")

    layout.write(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
