"""Writes the planted GDS cases of the rule checks from their descriptions."""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import descriptions

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# neighbour of a wide line when the description names none, narrow for its layer's rules
NARROW = {
    "Metal1": 0.2,
    "Metal2": 0.2,
    "Metal3": 0.2,
    "Metal4": 0.2,
    "Metal5": 0.2,
    "TopMetal1": 2.0,
    "TopMetal2": 2.0,
}

DBU = 0.001
GRID = 0.005

HERE = os.path.dirname(os.path.abspath(__file__))


def dbu(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def layer_of(layout, name):
    if name not in LAYERS:
        raise ValueError(f"unknown layer {name}")
    return layout.layer(*LAYERS[name])


def draw_pair(layout, cell, layer, width, length, space, run, x=0.0, y=0.0, neighbour=None):
    """A wide line LENGTH long and WIDTH high from x y, and a neighbour SPACE above it
    over a run of RUN, centred on the grid."""
    if neighbour is None:
        neighbour = NARROW[layer]
    shapes = cell.shapes(layer_of(layout, layer))
    shapes.insert(box(x, y, x + length, y + width))
    start = x + math.floor((length - run) / 2 / GRID + 1e-6) * GRID
    bottom = y + width + space
    shapes.insert(db.Box(dbu(start), dbu(bottom), dbu(start) + dbu(run), dbu(bottom) + dbu(neighbour)))


def read_description(name):
    return descriptions.read_description(HERE, name)


def build_cell(layout, cells, name):
    if name in cells:
        return cells[name]
    cell = layout.create_cell(os.path.basename(name))
    cells[name] = cell
    folder = os.path.dirname(name)
    for where, words in read_description(name):
        command, arguments = words[0], words[1:]
        try:
            if command == "rect":
                cell.shapes(layer_of(layout, arguments[0])).insert(box(*map(float, arguments[1:5])))
            elif command == "pair":
                numbers = list(map(float, arguments[1:5]))
                options = {"x": 0.0, "y": 0.0, "neighbour": None}
                rest = arguments[5:]
                while rest:
                    if rest[0] == "at":
                        options["x"], options["y"] = float(rest[1]), float(rest[2])
                        rest = rest[3:]
                    elif rest[0] == "neighbour":
                        options["neighbour"] = float(rest[1])
                        rest = rest[2:]
                    else:
                        raise ValueError(f"unknown pair option {rest[0]}")
                draw_pair(layout, cell, arguments[0], *numbers, **options)
            elif command == "place":
                child = build_cell(layout, cells, os.path.normpath(os.path.join(folder, arguments[0])))
                shift = db.Trans(dbu(float(arguments[1])), dbu(float(arguments[2])))
                cell.insert(db.CellInstArray(child.cell_index(), shift))
            elif command == "orphan":
                orphan = layout.create_cell(cell.name + "_orphan")
                orphan.shapes(layer_of(layout, "Metal1")).insert(box(0, 0, 1, 1))
            else:
                raise ValueError(f"unknown command {command}")
        except (IndexError, KeyError, ValueError) as problem:
            raise SystemExit(f"{where}: {problem}")
    return cell


def write_truncated_report(name, output, lines):
    """A report of the kit's deck cut off inside its first rule."""
    target = os.path.join(output, name + ".lyrdb")
    with open(target, "w") as handle:
        handle.write('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
                     ' <categories>\n  <category>\n   <name>LU.b</name>\n')
    return target


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "tests", "cases", "rules")
    descriptions.write_all(HERE, output, build_cell, DBU, {"lyrdb_truncated": write_truncated_report})


if __name__ == "__main__":
    main()
