"""Adds EXTBlock (111/0) to every rppd that Magic wrote, in place: python3 layout/extblock.py GDS"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS")
        return 2
    path = sys.argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"extblock: cannot read {path}: {error}")
        return 2

    # Magic draws the device in a cell of its own, so the block goes into that cell and covers
    # the resistor's pSD and salicide block, as in the kit's own rppd cell.
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        cover = db.Region()
        for layer in (PSD, SALBLOCK):
            index = layout.find_layer(*layer)
            if index is not None:
                cover += db.Region(cell.shapes(index))
        cover = cover.merged().interacting(bodies)
        if cover.is_empty():
            print(f"extblock: rppd body in {cell.name} has no pSD or salicide block around it")
            return 1
        cell.shapes(target).clear()
        cell.shapes(target).insert(cover)
        added += 1
    layout.write(path)
    print(f"extblock: {added} cell(s) given EXTBlock in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
