"""Writes a flattened copy of a built GDS with shapes of some layers erased or added.

Usage: cut.py IN OUT EDIT ...  with EDIT one of
  LAYER                  erases the whole layer
  LAYER@X1,Y1,X2,Y2      erases what lies inside the window (um)
  LAYER+X1,Y1,X2,Y2      draws a rectangle
  label:NAME@X,Y         moves the top cell's label NAME to X,Y on its own layer
The top cell's labels are kept.
"""

import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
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
        if spec.startswith("label:"):
            move_label(layout, top, spec)
            continue
        if "+" in spec:
            name, _, corners = spec.partition("+")
            if name not in LAYERS:
                raise SystemExit(f"unknown layer {name}, one of {', '.join(LAYERS)}")
            x1, y1, x2, y2 = (float(value) for value in corners.split(","))
            top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
            print(f"{spec}: drawn")
            continue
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


def move_label(layout, top, spec):
    name, _, place = spec[len("label:"):].partition("@")
    x, y = (float(value) for value in place.split(","))
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text.string == name:
                found.append(shape)
    if len(found) != 1:
        raise SystemExit(f"{spec}: {len(found)} labels {name} in the top cell, expected 1")
    text = found[0].dtext
    old = f"({text.x:.3f}, {text.y:.3f})"
    text.x, text.y = x, y
    found[0].dtext = text
    print(f"{spec}: moved {name} from {old}")


if __name__ == "__main__":
    main()
