"""Writes the GDS inputs of the picture tests."""

import os
import sys

import klayout.db as db


def planted(path):
    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(8, 0)
    metal1_text = layout.layer(8, 25)
    nbulay = layout.layer(32, 0)

    finger = layout.create_cell("finger")
    finger.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 3000))
    finger.shapes(layout.layer(5, 0)).insert(db.Box(400, -500, 600, 3500))
    finger.shapes(metal1).insert(db.Box(100, 500, 300, 2500))

    top = layout.create_cell("planted")
    for index in range(4):
        top.insert(db.CellInstArray(finger.cell_index(), db.Trans(index * 1500, 0)))
    top.shapes(metal1).insert(db.Box(0, -1500, 5500, -1000))
    top.shapes(metal1_text).insert(db.Text("vss", db.Trans(2750, -1250)))
    top.shapes(nbulay).insert(db.Box(-1000, -2500, 6500, 4500))
    layout.write(path)


def two_tops(path):
    layout = db.Layout()
    for name in ("left", "right"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(path)


def no_cell(path):
    db.Layout().write(path)


def blank(path):
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(path)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "tests", "cases", "picture")
    os.makedirs(output, exist_ok=True)

    planted(os.path.join(output, "planted.gds"))
    two_tops(os.path.join(output, "two_tops.gds"))
    no_cell(os.path.join(output, "no_cell.gds"))
    blank(os.path.join(output, "blank.gds"))

    # garbled copies of the planted cell
    with open(os.path.join(output, "planted.gds"), "rb") as file:
        data = file.read()
    with open(os.path.join(output, "truncated.gds"), "wb") as file:
        file.write(data[: len(data) // 2])
    with open(os.path.join(output, "text.gds"), "w") as file:
        file.write("planted: not a stream file\n")

    print(f"cases written to {output}")


if __name__ == "__main__":
    main()
