"""Writes the planted GDS cases of the structure checks from their descriptions."""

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
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
}

DBU = 0.001
CONT = 0.16
PITCH = 0.34
RING_WIDTH = 0.5
IMPLANT = 0.3

# comb geometry
SOURCE_DRAIN = 0.6
ENDCAP = 0.5
STRAP = 0.4
GATE_LINE = 0.3
GATE_BAR = (-0.6, -0.3)

# matched units and their routing
UNIT_DIFFUSION = 0.6
UNIT_CONTACT = 0.4
GATE_CONTACT = 0.7
GATE_FOOT = 0.9
PAD = 0.26
TRACK = 0.3
TRACK_START = 1.5
TRACK_PITCH = 0.6
VIA = 0.19
SPINE_START = 1.0
SPINE_PITCH = 0.8

# labels go on the text datatype of their metal
LABEL_DATATYPE = 25
RING_NETS = {"sub": "vss", "nwell": "vdd"}

HERE = os.path.dirname(os.path.abspath(__file__))


def dbu(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def contact(x, y):
    return box(x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


class Builder:
    def __init__(self, layout):
        self.layout = layout
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []
        self.terminals = []
        self.ports = []

    def rect(self, layer, *corners):
        self.regions[layer].insert(box(*corners))

    def erase(self, layer, *corners):
        self.regions[layer] -= db.Region(box(*corners))

    def label(self, layer, name, x, y):
        self.labels.append((layer, name, x, y))

    def ring(self, kind, x1, y1, x2, y2, isolate=False, net=None):
        outer = box(x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH)
        band = db.Region(outer) - db.Region(box(x1, y1, x2, y2))
        self.regions["Activ"] += band
        self.regions["Metal1"] += band
        implant = band.sized(dbu(IMPLANT))
        self.regions["pSD" if kind == "sub" else "NWell"] += implant
        if isolate:
            self.regions["nBuLay"].insert(outer)
        if net:
            self.label("Metal1", net, (x1 + x2) / 2, y1 - RING_WIDTH / 2)

        # contacts from each corner of the centre line, one side after the other
        half = RING_WIDTH / 2
        corners = [(x1 - half, y1 - half), (x2 + half, y1 - half),
                   (x2 + half, y2 + half), (x1 - half, y2 + half)]
        for index, (start_x, start_y) in enumerate(corners):
            end_x, end_y = corners[(index + 1) % 4]
            length = abs(end_x - start_x) + abs(end_y - start_y)
            for step in range(int(length / PITCH + 1e-6)):
                fraction = step * PITCH / length
                self.regions["Cont"].insert(contact(start_x + fraction * (end_x - start_x),
                                                    start_y + fraction * (end_y - start_y)))

    def comb(self, x, y, fingers, width, length, straps="both", thick=False):
        fingers = int(fingers)
        right = x + SOURCE_DRAIN + fingers * (length + SOURCE_DRAIN)
        self.rect("Activ", x, y, right, y + width)
        bottom = y - ENDCAP
        top = y + width + ENDCAP
        for finger in range(fingers):
            left = x + SOURCE_DRAIN + finger * (length + SOURCE_DRAIN)
            self.rect("GatPoly", left, bottom, left + length, top)
            middle = left + length / 2
            if straps in ("bottom", "both"):
                self.regions["Cont"].insert(contact(middle, bottom - STRAP / 2))
            if straps in ("top", "both"):
                self.regions["Cont"].insert(contact(middle, top + STRAP / 2))
            source = left - SOURCE_DRAIN / 2
            self.regions["Cont"].insert(contact(source, y + width / 2))
        self.regions["Cont"].insert(contact(right - SOURCE_DRAIN / 2, y + width / 2))
        first = x + SOURCE_DRAIN
        last = right - SOURCE_DRAIN
        lines = []
        if straps in ("bottom", "both"):
            self.rect("GatPoly", first, bottom - STRAP, last, bottom)
            lines.append(bottom - STRAP / 2)
        if straps in ("top", "both"):
            self.rect("GatPoly", first, top, last, top + STRAP)
            lines.append(top + STRAP / 2)

        # Metal1 gate lines over the strap contacts, joined by a bar left of the active
        half = GATE_LINE / 2
        for middle in lines:
            self.rect("Metal1", x + GATE_BAR[0], middle - half, right, middle + half)
        if lines:
            self.rect("Metal1", x + GATE_BAR[0], min(lines) - half, x + GATE_BAR[1], max(lines) + half)
        if thick:
            self.rect("ThickGateOx", x - 0.5, bottom - STRAP - 0.5, right + 0.5, top + STRAP + 0.5)

    def unit(self, x, y, width, length, nets, pmos=False, up=0.0):
        bottom = y + up
        end = x + 2 * UNIT_DIFFUSION + length
        gate_left = x + UNIT_DIFFUSION
        self.rect("Activ", x, bottom, end, bottom + width)
        self.rect("GatPoly", gate_left, bottom - GATE_FOOT, gate_left + length, bottom + width + ENDCAP)
        self.rect("ThickGateOx", x - 0.3, bottom - GATE_FOOT - 0.3, end + 0.3,
                  bottom + width + ENDCAP + 0.3)
        if pmos:
            self.rect("pSD", x - IMPLANT, bottom - IMPLANT, end + IMPLANT, bottom + width + IMPLANT)
        gate, left, right = nets
        places = [(gate, gate_left + length / 2, bottom - GATE_CONTACT),
                  (left, x + UNIT_DIFFUSION / 2, bottom + UNIT_CONTACT),
                  (right, end - UNIT_DIFFUSION / 2, bottom + UNIT_CONTACT)]
        for net, contact_x, contact_y in places:
            self.regions["Cont"].insert(contact(contact_x, contact_y))
            self.terminals.append((y, net, contact_x, contact_y))

    def route(self):
        """Joins the unit terminals of each net: Metal1 down to a Metal2 track under the row,
        tracks to a Metal3 spine left of every unit."""
        if not self.terminals:
            if self.ports:
                raise ValueError("port without units")
            return
        nets = []
        for _, net, _, _ in self.terminals:
            if net not in nets:
                nets.append(net)
        left = min(x for _, _, x, _ in self.terminals) - UNIT_DIFFUSION
        spines = {net: left - SPINE_START - index * SPINE_PITCH for index, net in enumerate(nets)}

        def track_y(row, net):
            return row - TRACK_START - nets.index(net) * TRACK_PITCH

        # stubs and tracks
        reach = {}
        for row, net, x, y in self.terminals:
            level = track_y(row, net)
            self.rect("Metal1", x - PAD / 2, level - TRACK / 2, x + PAD / 2, y + PAD / 2)
            self.rect("Via1", x - VIA / 2, level - VIA / 2, x + VIA / 2, level + VIA / 2)
            reach[(row, net)] = max(reach.get((row, net), x), x)
        levels = {}
        for (row, net), right in reach.items():
            level = track_y(row, net)
            spine = spines[net]
            self.rect("Metal2", spine - TRACK / 2, level - TRACK / 2, right + TRACK / 2, level + TRACK / 2)
            self.rect("Via2", spine - VIA / 2, level - VIA / 2, spine + VIA / 2, level + VIA / 2)
            levels.setdefault(net, []).append(level)

        # spines and their labels
        for net, spine in spines.items():
            low, high = min(levels[net]), max(levels[net])
            self.rect("Metal3", spine - TRACK / 2, low - TRACK / 2, spine + TRACK / 2, high + TRACK / 2)
        for net, text in self.ports:
            if net not in spines:
                raise ValueError(f"port on {net}, which no unit uses")
            self.label("Metal3", text, spines[net], min(levels[net]))

    def contact_edit(self, action, x, y, dx=0.0, dy=0.0):
        target = contact(x, y)
        kept = db.Region()
        found = 0
        for shape in self.regions["Cont"].each():
            if shape.bbox() == target:
                found += 1
                if action == "move":
                    kept.insert(contact(x + dx, y + dy))
            else:
                kept.insert(shape)
        if found != 1:
            raise ValueError(f"contact {action}: {found} contacts centred at {x} {y}")
        self.regions["Cont"] = kept

    def fill(self, cell):
        self.route()
        for name, region in self.regions.items():
            if not region.is_empty():
                cell.shapes(self.layout.layer(*LAYERS[name])).insert(region)
        for layer, name, x, y in self.labels:
            index = self.layout.layer(LAYERS[layer][0], LABEL_DATATYPE)
            cell.shapes(index).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))


def read_description(name):
    return descriptions.read_description(HERE, name)


def build_cell(layout, cells, name):
    """Draws the cell described by name (relative to this folder) into layout."""
    if name in cells:
        return cells[name]
    cell = layout.create_cell(os.path.basename(name))
    cells[name] = cell
    builder = Builder(layout)
    folder = os.path.dirname(name)
    for where, words in read_description(name):
        command, arguments = words[0], words[1:]
        try:
            if command == "rect":
                builder.rect(arguments[0], *map(float, arguments[1:5]))
            elif command == "erase":
                builder.erase(arguments[0], *map(float, arguments[1:5]))
            elif command == "ring":
                options = arguments[5:]
                net = RING_NETS[arguments[0]]
                if "net" in options:
                    net = options[options.index("net") + 1]
                if "bare" in options:
                    net = None
                builder.ring(arguments[0], *map(float, arguments[1:5]),
                             isolate="isolate" in options, net=net)
            elif command == "label":
                if arguments[0] not in LAYERS:
                    raise ValueError(f"unknown layer {arguments[0]}")
                builder.label(arguments[0], arguments[1], *map(float, arguments[2:4]))
            elif command == "comb":
                numbers = list(map(float, arguments[:5]))
                straps = next((word for word in arguments[5:]
                               if word in ("top", "bottom", "both", "none")), "both")
                builder.comb(*numbers, straps=straps, thick="thick" in arguments[5:])
            elif command == "unit":
                options = arguments[7:]
                up = float(options[options.index("up") + 1]) if "up" in options else 0.0
                builder.unit(*map(float, arguments[:4]), arguments[4:7], pmos="p" in options, up=up)
            elif command == "ports":
                builder.ports.extend((net, net) for net in arguments)
            elif command == "port":
                builder.ports.append((arguments[0], arguments[1]))
            elif command == "contact":
                builder.contact_edit(arguments[0], *map(float, arguments[1:]))
            elif command == "place":
                child = build_cell(layout, cells, os.path.normpath(os.path.join(folder, arguments[0])))
                shift = db.Trans(dbu(float(arguments[1])), dbu(float(arguments[2])))
                cell.insert(db.CellInstArray(child.cell_index(), shift))
            elif command == "orphan":
                orphan = layout.create_cell(cell.name + "_orphan")
                orphan.shapes(layout.layer(*LAYERS["Metal1"])).insert(box(0, 0, 1, 1))
            else:
                raise ValueError(f"unknown command {command}")
        except (IndexError, KeyError, ValueError) as problem:
            raise SystemExit(f"{where}: {problem}")
    try:
        builder.fill(cell)
    except ValueError as problem:
        raise SystemExit(f"{os.path.join(HERE, name)}.txt: {problem}")
    return cell


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "tests", "cases", "structure")
    descriptions.write_all(HERE, output, build_cell, DBU)


if __name__ == "__main__":
    main()
