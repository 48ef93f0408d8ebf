"""Tap rings round a box or the gates, and the follower in its isolated well."""

import math

import klayout.db as db

from .common import CannotRun, Wiring, check_wells, inner_point, key, net_words, polygons

# contact rules (Cnt.a, Cnt.b)
CONT_SIZE = 0.16
CONT_SPACE = 0.18

# A gap is too wide once one more contact fits into it with the minimum
# spacing on both sides: 0.16 + 2 * 0.18 = 0.52 um, i.e. one missing
# contact in a row at minimum pitch.
GAP_TOO_WIDE = CONT_SIZE + 2 * CONT_SPACE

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


def box_distance(a, b):
    # Measured along a Manhattan ring, centre to centre less half of each
    # contact, so a missing corner contact counts as a gap of one pitch
    # rather than the short diagonal across the corner.
    dx = abs((a.left + a.right) - (b.left + b.right)) / 2
    dy = abs((a.bottom + a.top) - (b.bottom + b.top)) / 2
    half_a = min(a.width(), a.height()) / 2
    half_b = min(b.width(), b.height()) / 2
    return max(0.0, dx + dy - half_a - half_b)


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


# matched cells

def check_sub_ring_round(drawing, report, wiring, units):
    """A substrate ring on vss round every gate and n-well of a matched cell."""
    target = db.Region([unit.gate for unit in units])
    target = (target + drawing.region("NWell", needed=False)).merged()
    check_ring(drawing, report, wiring, "sub", target, "every gate and n-well", "vss")
