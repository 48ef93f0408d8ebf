"""Layers, reading and nets shared by the structure checks of every cell family."""

import argparse
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "PolyRes": (128, 0),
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

# manufacturing grid: the most two centroids may lie apart, and the step that sizes are compared on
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
    the metal alone holds together. With mim, a MIM plate joins the TopMetal1 above it through
    Vmim and nothing else, as in the kit's cap_cmim.
    """

    def __init__(self, drawing, devices, mim=False):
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

        if mim:
            plate = make("MIM", LAYERS["MIM"])
            cuts = make("Vmim", LAYERS["Vmim"])
            self.l2n.connect(plate)
            self.l2n.connect(cuts)
            self.l2n.connect(plate, cuts)
            self.l2n.connect(cuts, self.layers["TopMetal1"])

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


# geometry

def polygons(region):
    return list(region.each())


def inner_point(region):
    piece = next(region.each()).decompose_convex()[0]
    count = piece.num_points()
    x = sum(point.x for point in piece.each_point()) / count
    y = sum(point.y for point in piece.each_point()) / count
    return x, y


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


# command line of a check on one GDS

def run_on_gds(check, description, body):
    """Reads the GDS named on the command line and runs BODY(drawing, report); returns 0, 1 or 2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    arguments = parser.parse_args()

    report = Report(check)
    try:
        drawing = Drawing(arguments.gds)
        print(f"{check}: {arguments.gds}, top cell {drawing.top.name}")
        body(drawing, report)
    except CannotRun as problem:
        print(f"fail: {problem}")
        print(f"verdict: {check} cannot run")
        return 2
    except Exception as problem:
        print(f"fail: {check} stopped on {type(problem).__name__}: {problem}")
        print(f"verdict: {check} cannot run")
        return 2
    return report.verdict()
