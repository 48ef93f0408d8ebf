"""Rows, dummies and centroids of the common-centroid pair."""

from fractions import Fraction

from .common import GRID, check_dummies, check_wells, on_words, read_rows
from .rings import check_sub_ring_round


PAIR_PORTS = ["g1", "g2", "d1", "d2", "s", "vss"]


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
