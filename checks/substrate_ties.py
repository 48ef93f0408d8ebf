"""Latch-up rule LU.b on a GDS: every part of an N+ area outside a well within 20 um of a substrate tie."""

import math
import os
import sys

# KLayout's module, or cannot run
try:
    import klayout.db as db
except ImportError as error:
    print(f"fail: {error}")
    print("verdict: substrate_ties cannot run")
    sys.exit(2)

# the shared reading of the structure checks, next to this script
sys.path.insert(0, os.path.dirname(os.path.realpath(__file__)))
from families.common import run_on_gds

# layers read, by their names in the shared layer table
LAYERS = ["Activ", "pSD", "NWell"]

CHECK = "substrate_ties"
REACH = 20.0

# Arcs of the reach are drawn on this many steps round the circle, which keeps them within
# 0.1 nm of the true circle at 20 um, well below the 1 nm of the database grid.
ARC_STEPS = 1024


# reach of the ties

def convex_pieces(region):
    """Every tie as convex point lists, counter-clockwise."""
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex():
            points = [(point.x, point.y) for point in piece.each_point()]
            area = sum(x1 * y2 - x2 * y1
                       for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
            if area < 0:
                points.reverse()
            pieces.append(points)
    return pieces


def normal_angle(start, end):
    return math.atan2(-(end[0] - start[0]), end[1] - start[1])


# KLayout's own Region.minkowski_sum with a disc of 1024 corners took 3 minutes on the tap rings of
# cascode_mirror_n4 (0.4 s this way), so each convex piece is grown by hand.
def reach(pieces, distance):
    """Everything within DISTANCE (dbu) of a tie: each convex piece grown by a round corner
    at every vertex, which is its Minkowski sum with a disc."""
    step = 2 * math.pi / ARC_STEPS
    region = db.Region()
    for points in pieces:
        count = len(points)
        outline = []
        for index in range(count):
            previous = points[index - 1]
            vertex = points[index]
            following = points[(index + 1) % count]
            first = normal_angle(previous, vertex)
            last = normal_angle(vertex, following)
            turn = (last - first) % (2 * math.pi)
            angles = [first]
            angle = (math.floor(first / step) + 1) * step
            while angle < first + turn - 1e-9:
                angles.append(angle)
                angle += step
            angles.append(first + turn)
            for angle in angles:
                outline.append(db.Point(int(round(vertex[0] + distance * math.cos(angle))),
                                        int(round(vertex[1] + distance * math.sin(angle)))))
        region.insert(db.Polygon(outline))
    return region.merged()


def farthest(area, pieces, low, high):
    """Farthest distance (dbu) of AREA from the ties, known to lie above LOW and at most HIGH,
    with the part of AREA still out of reach just below it."""
    beyond = area - reach(pieces, low)
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond - reach(pieces, middle)
        if rest.is_empty():
            high = middle
        else:
            low = middle
            beyond = rest
    return high, beyond


# rule

def check(drawing, report):
    regions = {name: drawing.region(name, needed=False) for name in LAYERS}
    held = [name for name in LAYERS if not regions[name].is_empty()]
    empty = [name for name in LAYERS if regions[name].is_empty()]
    report.figure("layers with shapes: " + (", ".join(held) or "none"))
    if empty:
        report.figure("layers without shapes: " + ", ".join(empty))

    active = regions["Activ"]
    implant = regions["pSD"]
    well = regions["NWell"]
    nplus = (active - implant - well).merged()
    ties = ((active & implant) - well).merged()
    areas = list(nplus.each())
    report.figure(f"N+ areas outside a well = {len(areas)}")
    report.figure(f"substrate ties = {ties.count()}")
    if not areas:
        report.figure("no N+ area outside a well, nothing to check")
        return

    if ties.is_empty():
        report.figure("farthest N+ from a tie = no tie in the cell")
        for polygon in areas:
            report.fail(f"N+ area {drawing.box(polygon.bbox())} has no substrate tie in the cell")
        return

    pieces = convex_pieces(ties)
    limit = drawing.to_dbu(REACH)
    span = nplus.bbox() + ties.bbox()
    ceiling = int(math.hypot(span.width(), span.height())) + 2

    # LU.b asks for every part, so the part beyond the reach is what is judged, not the area
    # as a whole.
    outside = (nplus - reach(pieces, limit)).merged()
    worst = None
    violations = []
    for polygon in areas:
        beyond = outside & db.Region(polygon)
        if beyond.is_empty():
            continue
        distance, spot = farthest(db.Region(polygon), pieces, limit, ceiling)
        violations.append((polygon, beyond, distance))
        if worst is None or distance > worst[0]:
            worst = (distance, spot)
    if worst is None:
        worst = farthest(nplus, pieces, 0, limit)
    distance, spot = worst
    report.figure(f"farthest N+ from a tie = {drawing.um(distance):.3f} um "
                  f"at {drawing.box(spot.bbox())}")

    for polygon, beyond, distance in violations:
        report.fail(f"N+ area {drawing.box(polygon.bbox())} lies up to {drawing.um(distance):.3f} um "
                    f"from the nearest substrate tie, "
                    f"{drawing.um(drawing.um(beyond.area())):.3f} um2 of it over "
                    f"{drawing.box(beyond.bbox())} beyond {REACH:g} um")



if __name__ == "__main__":
    sys.exit(run_on_gds(CHECK, "LU.b: every part of an N+ area outside a well within 20 um of a substrate tie.", check))
