"""Structure checks of the primitives, read from their GDS with KLayout."""

import argparse
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
}

# metal stack from Metal1 up, each metal with the via above it
METALS = [
    ("Metal1", (8, 0), (19, 0)),
    ("Metal2", (10, 0), (29, 0)),
    ("Metal3", (30, 0), (49, 0)),
    ("Metal4", (50, 0), (66, 0)),
    ("Metal5", (67, 0), (125, 0)),
    ("TopMetal1", (126, 0), (133, 0)),
    ("TopMetal2", (134, 0), None),
]
LABEL_DATATYPES = (0, 25)

# contact rules (Cnt.a, Cnt.b)
CONT_SIZE = 0.16
CONT_SPACE = 0.18

# A gap is too wide once one more contact fits into it with the minimum
# spacing on both sides: 0.16 + 2 * 0.18 = 0.52 um, i.e. one missing
# contact in a row at minimum pitch.
GAP_TOO_WIDE = CONT_SIZE + 2 * CONT_SPACE

# manufacturing grid, the most two centroids may lie apart
GRID = 0.005


class CannotRun(Exception):
    pass


class Report:
    def __init__(self, check):
        self.check = check
        self.findings = 0

    def figure(self, text):
        print(text)

    def fail(self, text):
        self.findings += 1
        print("fail: " + text)

    def verdict(self):
        if self.findings:
            print(f"verdict: {self.check} fails, {self.findings} finding(s)")
            return 1
        print(f"verdict: {self.check} passes")
        return 0


# reading

class Drawing:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise CannotRun(f"no such file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CannotRun(f"cannot read {path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) == 0:
            raise CannotRun(f"{path} holds no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CannotRun(f"{path} holds {len(tops)} top cells ({names})")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.path = path
        self.cache = {}

    def region(self, name, needed=True):
        if name in self.cache:
            return self.cache[name]
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(self.top.begin_shapes_rec(index)).merged()
        if needed and region.is_empty():
            raise CannotRun(f"layer {name} ({layer}/{datatype}) not found in {self.path}")
        self.cache[name] = region
        return region

    def um(self, value):
        return value * self.dbu

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"

    def box(self, box):
        return f"{self.point(box.left, box.bottom)}-{self.point(box.right, box.top)}"

    def to_dbu(self, value):
        return int(round(value / self.dbu))


# nets

class Wiring:
    """Nets of the drawing from KLayout's netlist extractor, with the top cell's labels as ports.

    With devices, the nets run down through contacts into diffusion and poly, and n+ taps join
    their NWell, which joins nBuLay. Without, only the metal stack is connected, so a net is what
    the metal alone holds together.
    """

    def __init__(self, drawing, devices):
        self.drawing = drawing
        self.ports = self.read_ports()

        # Traced on a flat copy: a hierarchical net is named by its cell, so two placements of
        # one floating ring would share a name with the one that a label sits on.
        layout = db.Layout()
        layout.assign(drawing.layout)
        top = layout.cell(drawing.top.name)
        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}

        def make(name, layer):
            self.layers[name] = self.l2n.make_layer(layout.layer(*layer), name)
            return self.layers[name]

        below = None
        for name, metal, via in METALS:
            conductor = make(name, metal)
            self.l2n.connect(conductor)
            if below is not None:
                self.l2n.connect(below, conductor)
            below = None
            if via is not None:
                below = make(name + "_via", via)
                self.l2n.connect(conductor, below)

        if devices:
            active = make("Activ", LAYERS["Activ"])
            implant = make("pSD", LAYERS["pSD"])
            poly = make("GatPoly", LAYERS["GatPoly"])
            contacts = make("Cont", LAYERS["Cont"])
            nwell = make("NWell", LAYERS["NWell"])
            buried = make("nBuLay", LAYERS["nBuLay"])
            pdiff = (active & implant) - poly
            ndiff = active - implant - poly
            self.l2n.register(pdiff, "pdiff")
            self.l2n.register(ndiff, "ndiff")
            self.layers["pdiff"] = pdiff
            self.layers["ndiff"] = ndiff
            for conductor in (pdiff, ndiff, poly, contacts, nwell, buried):
                self.l2n.connect(conductor)
            for conductor in (pdiff, ndiff, poly):
                self.l2n.connect(conductor, contacts)
            self.l2n.connect(contacts, self.layers["Metal1"])
            # n+ in a well is its tap and p+ there a junction. The substrate is no conductor here,
            # so a p+ ring reaches vss through its own metal or not at all.
            self.l2n.connect(ndiff, nwell)
            self.l2n.connect(nwell, buried)

        self.l2n.extract_netlist()

    def read_ports(self):
        """Port name to its labels, each (metal, point), from the top cell only."""
        layout = self.drawing.layout
        ports = {}
        for name, (layer, _), _ in METALS:
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(layer, datatype)
                if index is None:
                    continue
                for shape in self.drawing.top.shapes(index).each(db.Shapes.STexts):
                    text = shape.text
                    ports.setdefault(text.string, []).append(
                        (name, db.Point(text.x, text.y)))
        return ports

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def port_net(self, report, port):
        """The one net of PORT, or None after a finding."""
        labels = self.ports.get(port)
        if not labels:
            report.fail(f"no port {port} labelled on metal in the top cell")
            return None
        nets = {}
        for metal, point in labels:
            net = self.net_at(metal, point)
            if net is None:
                report.fail(f"port {port} label at {self.drawing.point(point.x, point.y)} "
                            f"lies on no {metal}")
                return None
            nets[key(net)] = net
        if len(nets) > 1:
            report.fail(f"port {port} is labelled on {len(nets)} nets that the layout does not join")
            return None
        return next(iter(nets.values()))

    def ports_on(self, net):
        """Names of the ports whose labels lie on NET."""
        names = []
        for port, labels in sorted(self.ports.items()):
            for metal, point in labels:
                found = self.net_at(metal, point)
                if found is not None and key(found) == key(net):
                    names.append(port)
                    break
        return names

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()


def key(net):
    return (net.circuit().name, net.cluster_id)


def net_words(ports):
    if not ports:
        return "on no port"
    return "on " + " and ".join(ports)


def check_wells(drawing, report, wiring, inner=()):
    """Every NWell and nBuLay net reaches a port, because a floating well is an open tie.

    A well on one of the INNER net keys (a node between devices, with no port) is tied too.
    """
    floating = 0
    for layer in ("NWell", "nBuLay"):
        for piece in polygons(drawing.region(layer, needed=False)):
            x, y = inner_point(db.Region(piece))
            net = wiring.net_at(layer, db.Point(int(x), int(y)))
            if net is None or not (wiring.ports_on(net) or key(net) in inner):
                floating += 1
                report.fail(f"{layer} at {drawing.box(piece.bbox())} is on a floating net, "
                            f"no port reaches it")
    report.figure(f"floating well nets = {floating}")


def polygons(region):
    return list(region.each())


def box_distance(a, b):
    # Measured along a Manhattan ring, centre to centre less half of each
    # contact, so a missing corner contact counts as a gap of one pitch
    # rather than the short diagonal across the corner.
    dx = abs((a.left + a.right) - (b.left + b.right)) / 2
    dy = abs((a.bottom + a.top) - (b.bottom + b.top)) / 2
    half_a = min(a.width(), a.height()) / 2
    half_b = min(b.width(), b.height()) / 2
    return max(0.0, dx + dy - half_a - half_b)


# pass array

def gate_name(drawing, number, gate):
    center = gate.bbox().center()
    return f"gate {number} at {drawing.point(center.x, center.y)}"


def end_side(gate, edge):
    center = gate.bbox().center()
    middle_x = (edge.p1.x + edge.p2.x) / 2 - center.x
    middle_y = (edge.p1.y + edge.p2.y) / 2 - center.y
    if abs(middle_y) >= abs(middle_x):
        return "top" if middle_y > 0 else "bottom"
    return "right" if middle_x > 0 else "left"


def check_pass_array(drawing, report, segments, fingers, thick):
    poly = drawing.region("GatPoly")
    active = drawing.region("Activ")
    contacts = drawing.region("Cont")

    gates = (poly & active).merged()
    gate_list = sorted(polygons(gates), key=lambda p: (p.bbox().left, p.bbox().bottom))
    expected = segments * fingers
    report.figure(f"fingers = {len(gate_list)} (expected {segments} x {fingers} = {expected})")
    if len(gate_list) != expected:
        report.fail(f"{len(gate_list)} gates drawn, expected {segments} x {fingers} = {expected}")

    if thick:
        oxide = drawing.region("ThickGateOx")
        thin = 0
        for number, gate in enumerate(gate_list, 1):
            if db.Region(gate).not_inside(oxide).count() > 0:
                thin += 1
                report.fail(f"{gate_name(drawing, number, gate)} is not under ThickGateOx")
        report.figure(f"gates under ThickGateOx = {len(gate_list) - thin} of {len(gate_list)}")

    # Poly outside the gates, split into pieces. A piece straps a gate end when it touches that
    # end and carries a contact under Metal1 that the metal alone joins to the gate port.
    wiring = Wiring(drawing, devices=False)
    gate_net = wiring.port_net(report, "gate")
    if gate_net is None:
        return
    joined = contacts.inside(wiring.shapes(gate_net, "Metal1"))
    pieces = (poly - gates).merged()
    strapped_pieces = pieces.interacting(joined)
    report.figure(f"contacts joined to the gate port = {joined.count()}")

    # a contact on a strap that the metal leaves off the gate port is a cut line
    loose = (contacts - joined).merged()
    for piece in polygons(strapped_pieces):
        count = loose.interacting(db.Region(piece)).count()
        if count:
            report.fail(f"poly strap at {drawing.box(piece.bbox())} carries {count} contact(s) "
                        f"not joined to the gate port")
    poly_outline = poly.edges()

    strapped_ends = 0
    ends_total = 0
    both = 0
    for number, gate in enumerate(gate_list, 1):
        name = gate_name(drawing, number, gate)
        ends = polygons_edges(db.Edges(gate) - poly_outline)
        ends_total += len(ends)
        if len(ends) != 2:
            report.fail(f"{name} has {len(ends)} poly-crossing ends, expected 2")
        open_ends = []
        for edge in ends:
            if strapped_pieces.interacting(db.Edges([edge])).is_empty():
                open_ends.append(end_side(gate, edge))
            else:
                strapped_ends += 1
        if open_ends and len(open_ends) < len(ends):
            report.fail(f"{name} is strapped on one side only, its {' and '.join(open_ends)} "
                        f"end reaches no contact joined to the gate port")
        elif open_ends:
            report.fail(f"{name} is not strapped, no end reaches a contact joined to the gate port")
        elif len(ends) == 2:
            both += 1
    report.figure(f"strapped ends = {strapped_ends} of {ends_total}")
    report.figure(f"gates strapped on both sides = {both} of {len(gate_list)}")


def polygons_edges(edges):
    return list(edges.merged().each())


# rings

KINDS = {
    "sub": "substrate ring",
    "nwell": "n-well ring",
}


def tap_region(drawing, kind):
    active = drawing.region("Activ")
    if kind == "sub":
        taps = active & drawing.region("pSD")
        taps -= drawing.region("NWell", needed=False)
        taps -= drawing.region("nBuLay", needed=False)
    else:
        taps = active & drawing.region("NWell")
        taps -= drawing.region("pSD", needed=False)
    return taps.merged()


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def enclosing_hole(polygon, target):
    for hole in hole_regions(polygon):
        if (target - hole).is_empty():
            return hole
    return None


def inner_point(region):
    piece = next(region.each()).decompose_convex()[0]
    count = piece.num_points()
    x = sum(point.x for point in piece.each_point()) / count
    y = sum(point.y for point in piece.each_point()) / count
    return x, y


def wrap(angle):
    while angle > math.pi:
        angle -= 2 * math.pi
    while angle <= -math.pi:
        angle += 2 * math.pi
    return angle


def closing_gap(boxes, center, reach=None):
    """Smallest gap that closes a chain of contacts around center.

    Contacts are joined in order of their edge-to-edge distance. Each join
    carries the angle it turns about the center, so the first join that
    closes a loop with a whole turn is the widest gap of the best chain
    around the ring. Returns (gap, i, j) or None if no chain goes round.
    """
    count = len(boxes)
    angles = [math.atan2(box.center().y - center[1], box.center().x - center[0])
              for box in boxes]

    if reach is None:
        candidates = ((i, j) for i in range(count) for j in range(i + 1, count))
    else:
        # bins wider than the reach, so that no pair within it spans two bins
        size = 2 * reach
        bins = {}
        for index, box in enumerate(boxes):
            key = (box.center().x // size, box.center().y // size)
            bins.setdefault(key, []).append(index)
        found = set()
        for (bx, by), members in bins.items():
            for dx in (-1, 0, 1):
                for dy in (-1, 0, 1):
                    for i in members:
                        for j in bins.get((bx + dx, by + dy), ()):
                            if i < j:
                                found.add((i, j))
        candidates = found

    joins = []
    for i, j in candidates:
        turn = wrap(angles[j] - angles[i])
        if abs(turn) < math.pi / 2:
            gap = box_distance(boxes[i], boxes[j])
            if reach is None or gap <= reach:
                joins.append((gap, i, j, turn))
    joins.sort()

    parent = list(range(count))
    offset = [0.0] * count

    def find(node):
        path = []
        while parent[node] != node:
            path.append(node)
            node = parent[node]
        total = 0.0
        for member in reversed(path):
            total += offset[member]
            offset[member] = total
            parent[member] = node
        return node

    for gap, i, j, turn in joins:
        root_i, root_j = find(i), find(j)
        angle_i = offset[i] if i != root_i else 0.0
        angle_j = offset[j] if j != root_j else 0.0
        if root_i != root_j:
            parent[root_j] = root_i
            offset[root_j] = angle_i + turn - angle_j
        elif abs(angle_i + turn - angle_j) > math.pi:
            return gap, i, j
    return None


def check_ring(drawing, report, wiring, kind, target, target_name, net, isolate=False, label=None):
    label = label or KINDS[kind]
    port = wiring.port_net(report, net)
    taps = tap_region(drawing, kind)
    metal = drawing.region("Metal1")
    contacts = drawing.region("Cont")

    closed = [ring for ring in polygons(taps) if ring.holes() > 0]
    around = [ring for ring in closed if enclosing_hole(ring, target) is not None]
    report.figure(f"{label}s = {len(around)} (closed tap rings {len(closed)}, "
                  f"open tap pieces {len(polygons(taps)) - len(closed)})")
    if not around:
        if closed:
            holes = ", ".join(drawing.box(ring.bbox()) for ring in closed)
            report.fail(f"no closed {label} around {target_name}, closed rings at {holes} "
                        f"do not enclose it")
        else:
            report.fail(f"no closed {label} around {target_name}, the taps form no closed ring")
        return

    limit = drawing.to_dbu(GAP_TOO_WIDE)
    for number, ring in enumerate(around, 1):
        name = f"{label} {number} {drawing.box(ring.bbox())}"
        ring_region = db.Region(ring)
        hole = enclosing_hole(ring, target)

        covered = (metal & ring_region).merged()
        metal_rings = [piece for piece in polygons(covered)
                       if enclosing_hole(piece, target) is not None]
        if not metal_rings:
            report.fail(f"{name}: Metal1 over the taps is not closed")
            ring_metal = covered
        else:
            ring_metal = db.Region(metal_rings[0])

        ring_contacts = sorted((piece.bbox() for piece in polygons(contacts.inside(ring_metal))),
                               key=lambda box: (box.left, box.bottom))
        report.figure(f"{name}: contacts = {len(ring_contacts)}")

        if len(ring_contacts) < 3:
            report.fail(f"{name}: {len(ring_contacts)} contacts on the taps under Metal1")
        else:
            center = inner_point(hole)
            worst = closing_gap(ring_contacts, center, reach=drawing.to_dbu(2.0))
            if worst is None:
                worst = closing_gap(ring_contacts, center)
            if worst is None:
                report.fail(f"{name}: contacts do not go round the ring")
            else:
                gap, i, j = worst
                first, second = sorted((ring_contacts[i], ring_contacts[j]),
                                       key=lambda box: (box.left, box.bottom))
                where = (f"between contacts at {drawing.point(first.center().x, first.center().y)} "
                         f"and {drawing.point(second.center().x, second.center().y)}")
                report.figure(f"{name}: worst gap = {drawing.um(gap):.3f} um {where}")
                if gap >= limit - 0.5:
                    report.fail(f"{name}: contact gap {drawing.um(gap):.3f} um {where}, "
                                f"must stay below {GAP_TOO_WIDE:.3f} um")

        # ties through the drawn wiring
        x, y = inner_point(ring_region)
        ring_net = wiring.net_at("pdiff" if kind == "sub" else "ndiff", db.Point(int(x), int(y)))
        ring_ports = wiring.ports_on(ring_net) if ring_net is not None else []
        report.figure(f"{name}: taps {net_words(ring_ports)}")
        if port is not None and (ring_net is None or key(ring_net) != key(port)):
            report.fail(f"{name}: taps are {net_words(ring_ports)}, not on {net}")

        if isolate:
            uncovered = (hole - drawing.region("nBuLay")).merged()
            area = uncovered.area() * drawing.dbu ** 2
            report.figure(f"{name}: hole without nBuLay = {area:.3f} um2")
            for piece in polygons(uncovered):
                report.fail(f"{name}: nBuLay misses {piece.area() * drawing.dbu ** 2:.3f} um2 "
                            f"of the hole at {drawing.box(piece.bbox())}")
            for piece in polygons(drawing.region("nBuLay") & hole):
                x, y = inner_point(db.Region(piece))
                layer_net = wiring.net_at("nBuLay", db.Point(int(x), int(y)))
                if ring_net is None or layer_net is None or key(layer_net) != key(ring_net):
                    ports = wiring.ports_on(layer_net) if layer_net is not None else []
                    report.fail(f"{name}: nBuLay at {drawing.box(piece.bbox())} is "
                                f"{net_words(ports)}, not on the ring's {net}")


def ring_target(drawing, box, kind):
    if box is not None:
        x1, y1, x2, y2 = (drawing.to_dbu(value) for value in box)
        return db.Region(db.Box(x1, y1, x2, y2)), f"the box {drawing.box(db.Box(x1, y1, x2, y2))}"
    gates = (drawing.region("GatPoly", needed=False) & drawing.region("Activ")).merged()
    target = gates
    what = f"{gates.count()} gates"
    if kind == "sub":
        wells = drawing.region("NWell", needed=False)
        target = (gates + wells).merged()
        what += f" and {wells.count()} NWell shapes"
    if target.is_empty():
        raise CannotRun("nothing to enclose: no box given and no gate"
                        + (" or NWell" if kind == "sub" else "") + " in the cell")
    return target, what


def check_sub_ring(drawing, report, box, net):
    target, what = ring_target(drawing, box, "sub")
    wiring = Wiring(drawing, devices=True)
    check_ring(drawing, report, wiring, "sub", target, what, net)
    check_wells(drawing, report, wiring)


def check_nwell_ring(drawing, report, box, isolate, net):
    target, what = ring_target(drawing, box, "nwell")
    if isolate:
        drawing.region("nBuLay")
    wiring = Wiring(drawing, devices=True)
    check_ring(drawing, report, wiring, "nwell", target, what, net, isolate=isolate)
    check_wells(drawing, report, wiring)


# follower_iso ties its isolating ring to the drain
FOLLOWER_WELL = "d"


def check_follower_iso(drawing, report):
    for name in ("GatPoly", "NWell", "nBuLay"):
        drawing.region(name)
    gates = (drawing.region("GatPoly") & drawing.region("Activ")).merged()
    report.figure(f"gates = {gates.count()}")
    if gates.is_empty():
        report.fail("no gate in the cell")
        return
    wiring = Wiring(drawing, devices=True)
    check_ring(drawing, report, wiring, "nwell", gates, f"{gates.count()} gates", FOLLOWER_WELL,
               isolate=True, label="isolating n-well ring")
    target = (gates + drawing.region("NWell")).merged()
    check_ring(drawing, report, wiring, "sub", target, "the n-well ring and every gate", "vss")
    check_wells(drawing, report, wiring)


# matched rows

class Unit:
    def __init__(self, drawing, gate, gate_net, diffusions):
        self.gate = gate
        self.box = gate.bbox()
        self.gate_net = gate_net
        self.diffusions = diffusions
        center = self.box.center()
        self.where = drawing.point(center.x, center.y)


class Row:
    def __init__(self, number, units, drawing):
        self.number = number
        self.units = sorted(units, key=lambda unit: (unit.box.center().x, unit.box.bottom))
        bottom = min(unit.box.bottom for unit in units)
        top = max(unit.box.top for unit in units)
        self.name = f"row {number} at y = {drawing.um((bottom + top) / 2):.3f} um"


def net_key(net):
    return None if net is None else key(net)


def read_units(drawing, wiring):
    """Every gate with its gate net and the nets of the diffusions beside it."""
    poly = drawing.region("GatPoly")
    active = drawing.region("Activ")
    implant = drawing.region("pSD", needed=False)
    gates = (poly & active).merged()

    # Each piece is probed on its own layer: a probe of ndiff inside NWell
    # answers with the well's net even where the diffusion is p+.
    diffusions = {"pdiff": ((active & implant) - poly).merged(),
                  "ndiff": (active - implant - poly).merged()}
    units = []
    for gate in polygons(gates):
        x, y = inner_point(db.Region(gate))
        gate_net = wiring.net_at("GatPoly", db.Point(int(x), int(y)))
        nets = []
        for layer, region in diffusions.items():
            for piece in polygons(region.interacting(db.Region(gate).sized(1))):
                x, y = inner_point(db.Region(piece))
                nets.append(net_key(wiring.net_at(layer, db.Point(int(x), int(y)))))
        units.append(Unit(drawing, gate, net_key(gate_net), nets))
    return units


def rows_of(drawing, units):
    """Gates grouped into rows by overlapping y spans, numbered from the top like the generators."""
    groups = []
    for unit in sorted(units, key=lambda unit: (unit.box.bottom, unit.box.left)):
        if groups and unit.box.bottom < groups[-1][1]:
            groups[-1][0].append(unit)
            groups[-1][1] = max(groups[-1][1], unit.box.top)
        else:
            groups.append([[unit], unit.box.top])
    groups.reverse()
    return [Row(number, group, drawing) for number, (group, _) in enumerate(groups)]


def resolve_ports(report, wiring, names):
    """Net key of each port, or None after a finding."""
    nets = {}
    for name in names:
        net = wiring.port_net(report, name)
        if net is not None:
            nets[name] = key(net)
    if len(nets) < len(names):
        return None
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if nets[first] == nets[second]:
                report.fail(f"ports {first} and {second} are one net")
                return None
    return nets


def label_names(wiring):
    """Port names of each labelled net key."""
    names = {}
    for port, labels in sorted(wiring.ports.items()):
        for metal, point in labels:
            net = wiring.net_at(metal, point)
            if net is not None and port not in names.setdefault(key(net), []):
                names[key(net)].append(port)
    return names


def on_words(names, net):
    return net_words(names.get(net, []))


def shorted(unit):
    """A unit whose gate and both diffusions are one net, a dummy inside a well of its own."""
    return (unit.gate_net is not None and len(unit.diffusions) == 2
            and all(net == unit.gate_net for net in unit.diffusions))


def check_dummies(report, rows, describe, rail, rail_net, names, others=False):
    """Dummies at both ends of every row, each with its diffusions on the rail.

    With others, a shorted unit on any net counts as a dummy too.
    """
    def dummy(unit):
        return unit.gate_net == rail_net or (others and shorted(unit))

    for row in rows:
        for unit in row.units:
            if unit.gate_net != rail_net:
                continue
            for net in unit.diffusions:
                if net != rail_net:
                    report.fail(f"{row.name}: dummy at {unit.where} has a diffusion "
                                f"{on_words(names, net)}, not on {rail}")
            if len(unit.diffusions) != 2:
                report.fail(f"{row.name}: dummy at {unit.where} has {len(unit.diffusions)} "
                            f"diffusions, expected 2")

        left = 0
        while left < len(row.units) and dummy(row.units[left]):
            left += 1
        right = 0
        while right < len(row.units) and dummy(row.units[-1 - right]):
            right += 1
        report.figure(f"{row.name}: dummies at the left end {left}, at the right end {right}")
        for side, count, unit in (("left", left, row.units[0]), ("right", right, row.units[-1])):
            if count == 0:
                report.fail(f"{row.name}: no dummy at the {side} end, it holds "
                            f"{describe(unit)} at {unit.where}")


def centroid(units):
    """Area-weighted centroid of the units' gates, exact in dbu, or None without area."""
    area = moment_x = moment_y = 0
    for unit in units:
        contours = [list(unit.gate.each_point_hull())]
        contours += [list(unit.gate.each_point_hole(index)) for index in range(unit.gate.holes())]
        # Hull and holes run in opposite senses, so the signed sums take the holes out.
        for points in contours:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                area += cross
                moment_x += (first.x + second.x) * cross
                moment_y += (first.y + second.y) * cross
    if area == 0:
        return None
    return Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area)


def read_rows(drawing, report, port_names):
    """Ports, their names, units and rows of a matched cell, or None after a finding."""
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        drawing.region(name)
    wiring = Wiring(drawing, devices=True)
    ports = resolve_ports(report, wiring, port_names)
    if ports is None:
        return None
    units = read_units(drawing, wiring)
    if not units:
        report.fail("no gate in the cell")
        return None
    return wiring, ports, label_names(wiring), units, rows_of(drawing, units)


def check_sub_ring_round(drawing, report, wiring, units):
    """A substrate ring on vss round every gate and n-well of a matched cell."""
    target = db.Region([unit.gate for unit in units])
    target = (target + drawing.region("NWell", needed=False)).merged()
    check_ring(drawing, report, wiring, "sub", target, "every gate and n-well", "vss")


# common-centroid pair

PAIR_PORTS = ["g1", "g2", "d1", "d2", "s", "vss"]


def check_diff_pair(drawing, report, units_per_side, rings=False):
    found = read_rows(drawing, report, PAIR_PORTS)
    if found is None:
        return
    wiring, ports, names, units, rows = found
    sides = {ports["g1"]: "1", ports["g2"]: "2", ports["vss"]: "dummy"}

    def word(unit):
        if unit.gate_net in sides:
            return sides[unit.gate_net]
        return "[" + (" ".join(names.get(unit.gate_net, [])) or "none") + "]"

    def describe(unit):
        side = sides.get(unit.gate_net)
        if side in ("1", "2"):
            return f"a side {side} unit"
        return f"a gate {on_words(names, unit.gate_net)}"

    # row patterns and stray gates
    report.figure(f"gates = {len(units)} in {len(rows)} row(s)")
    for row in rows:
        report.figure(f"{row.name}: {' '.join(word(unit) for unit in row.units)}")
        for unit in row.units:
            if unit.gate_net not in sides:
                report.fail(f"{row.name}: gate at {unit.where} is {on_words(names, unit.gate_net)}, "
                            f"not on g1, g2 or vss")

    check_dummies(report, rows, describe, "vss", ports["vss"], names)
    if rings:
        check_sub_ring_round(drawing, report, wiring, units)
        check_wells(drawing, report, wiring)

    # units per side
    members = {}
    for side in ("1", "2"):
        members[side] = [unit for unit in units if sides.get(unit.gate_net) == side]
        report.figure(f"units on side {side} = {len(members[side])} (expected {units_per_side})")
        if len(members[side]) != units_per_side:
            report.fail(f"side {side} has {len(members[side])} units on g{side}, "
                        f"expected {units_per_side}")

    # centroids
    centers = {side: centroid(members[side]) for side in members}
    for side, center in centers.items():
        if center is None:
            report.fail(f"side {side} has no gate area, so no centroid")
        else:
            report.figure(f"side {side} centroid = ({drawing.um(float(center[0])):.4f}, "
                          f"{drawing.um(float(center[1])):.4f}) um")
    if None in centers.values():
        return
    limit = drawing.to_dbu(GRID)
    offsets = [centers["1"][axis] - centers["2"][axis] for axis in (0, 1)]
    report.figure(f"centroid offset dx = {drawing.um(float(offsets[0])):.4f} um, "
                  f"dy = {drawing.um(float(offsets[1])):.4f} um (limit {GRID:.3f} um)")
    for axis, offset in zip("xy", offsets):
        if abs(offset) > limit:
            report.fail(f"centroids of side 1 and side 2 lie {drawing.um(float(abs(offset))):.4f} um "
                        f"apart in {axis}, more than {GRID:.3f} um")


# cascoded mirror

MIRROR_RAILS = {"n": "vss", "p": "vdd"}


def check_mirror(drawing, report, ratio, polarity, rings=False):
    rail = MIRROR_RAILS[polarity]
    found = read_rows(drawing, report, ["iin", "iout", "vcas", rail])
    if found is None:
        return
    wiring, ports, names, units, rows = found
    report.figure(f"gates = {len(units)} in {len(rows)} row(s)")

    # row roles from the gates they hold
    roles = {}
    for row in rows:
        mirror = sum(unit.gate_net == ports["iin"] for unit in row.units)
        cascode = sum(unit.gate_net == ports["vcas"] for unit in row.units)
        if mirror == cascode:
            report.fail(f"{row.name} holds {mirror} gate(s) on iin and {cascode} on vcas, "
                        f"so it is neither the mirror nor the cascode row")
            continue
        role = "mirror" if mirror > cascode else "cascode"
        roles[row.number] = role
        row.name = f"{role} {row.name}"
    for role in ("mirror", "cascode"):
        count = list(roles.values()).count(role)
        if count != 1:
            report.fail(f"{count} {role} rows, expected 1")
    if len(rows) != 2:
        report.fail(f"{len(rows)} row(s), expected a mirror and a cascode row")

    # cascodes first, since they name the branches
    kinds = {}
    branches = {"ref": set(), "out": set()}
    problems = {}
    for role in ("cascode", "mirror"):
        for row in rows:
            if roles.get(row.number) != role:
                continue
            gate = ports["iin"] if role == "mirror" else ports["vcas"]
            for unit in row.units:
                if unit.gate_net == ports[rail] or shorted(unit):
                    kinds[id(unit)] = "dummy"
                    continue
                if unit.gate_net != gate:
                    problems[id(unit)] = (f"gate at {unit.where} is {on_words(names, unit.gate_net)}, "
                                          f"not on {'iin' if role == 'mirror' else 'vcas'} or {rail}")
                    continue
                if role == "cascode":
                    kind, problem = cascode_kind(unit, ports, branches)
                else:
                    kind, problem = mirror_kind(unit, ports, branches, rail)
                if problem:
                    problems[id(unit)] = f"{role} unit at {unit.where} {problem}"
                else:
                    kinds[id(unit)] = kind

    # patterns and counts
    for row in rows:
        report.figure(f"{row.name}: "
                      + " ".join(kinds.get(id(unit), "?") for unit in row.units))
        for unit in row.units:
            if id(unit) in problems:
                report.fail(f"{row.name}: {problems[id(unit)]}")
        if row.number not in roles:
            continue
        found = [kinds.get(id(unit)) for unit in row.units]
        references, outputs = found.count("ref"), found.count("out")
        report.figure(f"{row.name}: reference units {references}, output units {outputs} "
                      f"(expected 1 and {ratio})")
        if references != 1:
            report.fail(f"{row.name}: {references} reference units, expected 1")
        if outputs != ratio:
            report.fail(f"{row.name}: {outputs} output units, expected {ratio}")

    def describe(unit):
        kind = kinds.get(id(unit))
        if kind == "ref":
            return "the reference unit"
        if kind == "out":
            return "an output unit"
        return f"a gate {on_words(names, unit.gate_net)}"

    check_dummies(report, rows, describe, rail, ports[rail], names, others=True)
    if rings:
        check_sub_ring_round(drawing, report, wiring, units)
        if polarity == "n":
            cascodes = [unit for row in rows if roles.get(row.number) == "cascode" for unit in row.units]
            if cascodes:
                target = db.Region([unit.gate for unit in cascodes]).merged()
                check_ring(drawing, report, wiring, "nwell", target, "the cascode row", "vdd",
                           isolate=True, label="isolating n-well ring")
        check_wells(drawing, report, wiring, inner=branches["ref"] | branches["out"])


def cascode_kind(unit, ports, branches):
    """A cascode's branch from the port on one diffusion; the other is the branch's inner node."""
    if len(unit.diffusions) != 2:
        return None, f"has {len(unit.diffusions)} diffusions, expected 2"
    found = []
    for index, net in enumerate(unit.diffusions):
        for port, kind in (("iin", "ref"), ("iout", "out")):
            if net == ports[port]:
                found.append((kind, unit.diffusions[1 - index]))
    if not found:
        return None, "has no diffusion on iin or iout"
    if len(found) > 1:
        return None, "has its diffusions on both iin and iout"
    kind, inner = found[0]
    branches[kind].add(inner)
    return kind, None


def mirror_kind(unit, ports, branches, rail):
    """A mirror unit's branch from the cascode that its non-rail diffusion feeds."""
    inner = [net for net in unit.diffusions if net != ports[rail]]
    if len(unit.diffusions) != 2:
        return None, f"has {len(unit.diffusions)} diffusions, expected 2"
    if len(inner) == 2:
        return None, f"has no diffusion on {rail}"
    if not inner:
        return None, f"has both diffusions on {rail}"
    kinds = [kind for kind in ("ref", "out") if inner[0] in branches[kind]]
    if len(kinds) != 1:
        where = "both branches" if kinds else "no cascode"
        return None, f"drains into {where}"
    return kinds[0], None


# command line

def main():
    parser = argparse.ArgumentParser(description="Structure checks of the primitives' GDS.")
    parser.add_argument("gds")
    commands = parser.add_subparsers(dest="check", required=True)

    passes = commands.add_parser("pass_array")
    passes.add_argument("--segments", type=int, required=True)
    passes.add_argument("--fingers", type=int, required=True)
    passes.add_argument("--hv", action="store_true", help="gates must be under ThickGateOx")

    sub = commands.add_parser("sub_ring")
    sub.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    sub.add_argument("--net", default="vss", help="port the ring must be on")

    nwell = commands.add_parser("nwell_ring")
    nwell.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    nwell.add_argument("--isolate", action="store_true")
    nwell.add_argument("--net", default="vdd", help="port the ring must be on")

    commands.add_parser("follower_iso")

    pair = commands.add_parser("diff_pair")
    pair.add_argument("--units", type=int, required=True, help="units on each side")
    pair.add_argument("--rings", action="store_true", help="also the tap rings and wells")

    mirror = commands.add_parser("mirror")
    mirror.add_argument("--ratio", type=int, required=True, help="output units per reference unit")
    mirror.add_argument("--polarity", choices=sorted(MIRROR_RAILS), required=True)
    mirror.add_argument("--rings", action="store_true", help="also the tap rings and wells")

    arguments = parser.parse_args()
    report = Report(arguments.check)
    try:
        drawing = Drawing(arguments.gds)
        print(f"{arguments.check}: {arguments.gds}, top cell {drawing.top.name}")
        if arguments.check == "pass_array":
            check_pass_array(drawing, report, arguments.segments, arguments.fingers, arguments.hv)
        elif arguments.check == "sub_ring":
            check_sub_ring(drawing, report, arguments.box, arguments.net)
        elif arguments.check == "nwell_ring":
            check_nwell_ring(drawing, report, arguments.box, arguments.isolate, arguments.net)
        elif arguments.check == "follower_iso":
            check_follower_iso(drawing, report)
        elif arguments.check == "diff_pair":
            check_diff_pair(drawing, report, arguments.units, arguments.rings)
        else:
            check_mirror(drawing, report, arguments.ratio, arguments.polarity, arguments.rings)
    except CannotRun as problem:
        print(f"fail: {problem}")
        print(f"verdict: {arguments.check} cannot run")
        return 2
    return report.verdict()


if __name__ == "__main__":
    sys.exit(main())
