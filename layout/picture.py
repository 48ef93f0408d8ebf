"""Draws the top cell of a GDS into a PNG in the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

KIT = "ihp-sg13g2"
KIT_LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# markers drawn over the whole cell
HIDDEN_LAYERS = {
    (40, 0): "Substrate",
    (32, 0): "nBuLay",
    (44, 0): "ThickGateOx",
}

# In the PMOS cells the NWell covers whole rows and its hatching buries the
# devices, so the well is drawn as an outline only.
OUTLINED_LAYERS = {
    (31, 0): "NWell",
}
HOLLOW = 1

BACKGROUND = "#ffffff"
MARGIN = 0.05
PNG_START = b"\x89PNG\r\n\x1a\n"
PNG_END = b"IEND\xaeB`\x82"


class CannotRun(Exception):
    pass


def kit_layer_properties():
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise CannotRun(f"PDK is {kit}, but the pictures are drawn in the colours of {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotRun("PDK_ROOT is not set")
    return os.path.join(root, kit, KIT_LAYER_PROPERTIES)


def open_layout(view, gds):
    if not os.path.isfile(gds):
        raise CannotRun(f"no such file: {gds}")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {gds}: {error}")

    cellview = view.cellview(index)
    tops = cellview.layout().top_cells()
    if not tops:
        raise CannotRun(f"{gds} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotRun(f"{gds} holds {len(tops)} top cells ({names})")
    cellview.cell = tops[0]
    return tops[0]


def set_layers(view, path):
    if not os.path.isfile(path):
        raise CannotRun(f"no layer properties file: {path}")
    try:
        view.load_layer_props(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read layer properties {path}: {error}")

    count = 0
    layer = view.begin_layers()
    while not layer.at_end():
        count += 1
        layer.next()
    if count == 0:
        raise CannotRun(f"{path} holds no layers")

    # Layers the properties file does not know are added in default colours
    # rather than left out of the picture.
    view.add_missing_layers()

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        source = (node.source_layer, node.source_datatype)
        if source in HIDDEN_LAYERS:
            node.visible = False
        if source in OUTLINED_LAYERS:
            node.dither_pattern = HOLLOW
        layer.next()


def draw(gds, png, width, layer_properties):
    view = lay.LayoutView()
    top = open_layout(view, gds)
    set_layers(view, layer_properties)
    view.max_hier()

    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("default-font-size", "3")
    # Labels are drawn black because the kit's text colours (Metal2's pale
    # grey among them) vanish on white or on the via fields below them.
    view.set_config("text-color", "#000000")

    # frame with margin
    box = top.dbbox()
    if box.empty() or (box.width() == 0 and box.height() == 0):
        raise CannotRun(f"cell {top.name} in {gds} has nothing to draw")
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    # Write beside the target and move it into place, so a failed run leaves
    # no half-written picture for make to take as done.
    partial = png + ".partial"
    try:
        view.save_image_with_options(partial, width, height, 0, 1, 0, box, False)
        with open(partial, "rb") as file:
            data = file.read()
        if not (data.startswith(PNG_START) and data.endswith(PNG_END)):
            raise CannotRun(f"{partial} is not a complete PNG")
        os.replace(partial, png)
    except (RuntimeError, OSError) as error:
        raise CannotRun(f"cannot write {png}: {error}")
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return top.name, height, len(data)


def main():
    parser = argparse.ArgumentParser(description="Draw the top cell of a GDS into a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, metavar="PIXELS")
    parser.add_argument("--layers", metavar="LYP",
                        help="layer properties file, the kit's sg13g2.lyp by default")
    args = parser.parse_args()
    if not 16 <= args.width <= 8000:
        parser.error(f"--width must be 16 to 8000 pixels, not {args.width}")

    try:
        layer_properties = args.layers if args.layers else kit_layer_properties()
        cell, height, size = draw(args.gds, args.png, args.width, layer_properties)
    except CannotRun as problem:
        print(f"picture.py: {problem}", file=sys.stderr)
        return 1
    print(f"{args.png}: {cell}, {args.width} x {height} pixels, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
