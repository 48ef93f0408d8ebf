"""Wide-line spacing of the metal stack (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on a GDS, with KLayout."""

import os
import sys

# KLayout's module, or cannot run
try:
    import klayout.db as db
except ImportError as error:
    print(f"fail: {error}")
    print("verdict: wide_spacing cannot run")
    sys.exit(2)

# the shared reading of the structure checks, next to this script
sys.path.insert(0, os.path.dirname(os.path.realpath(__file__)))
from families.common import run_on_gds

# layers read, by their names in the shared layer table
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

CHECK = "wide_spacing"

# rule, layer, line wider than, parallel run above, least space (um)
RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
              (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

UNRULED = ["TopMetal1"]


def search_distance(space):
    """How far beside a wide line we look for the least space, pass or fail."""
    return max(2 * space, space + 1.0)


# sides of the wide lines

class Sides:
    """The outline edges of the wide part of a layer, looked up by the line they lie on."""

    def __init__(self, edges):
        self.lines = {}
        self.slanted = db.Edges()
        for edge in edges.each():
            if edge.p1.y == edge.p2.y:
                key = ("y", edge.p1.y)
                span = sorted((edge.p1.x, edge.p2.x))
            elif edge.p1.x == edge.p2.x:
                key = ("x", edge.p1.x)
                span = sorted((edge.p1.y, edge.p2.y))
            else:
                self.slanted.insert(edge)
                continue
            self.lines.setdefault(key, []).append(span)

        # stretches that meet end to end are one side
        for key, spans in self.lines.items():
            joined = []
            for start, end in sorted(spans):
                if joined and start <= joined[-1][1]:
                    joined[-1][1] = max(joined[-1][1], end)
                else:
                    joined.append([start, end])
            self.lines[key] = joined

    def runs(self, edge):
        """Lengths of the stretches of EDGE that lie on a wide line's side."""
        if edge.p1.y == edge.p2.y:
            key, low, high = ("y", edge.p1.y), *sorted((edge.p1.x, edge.p2.x))
        elif edge.p1.x == edge.p2.x:
            key, low, high = ("x", edge.p1.x), *sorted((edge.p1.y, edge.p2.y))
        else:
            return [piece.length() for piece in (db.Edges([edge]) & self.slanted).each()]
        lengths = []
        for start, end in self.lines.get(key, []):
            overlap = min(end, high) - max(start, low)
            if overlap > 0:
                lengths.append(overlap)
        return lengths


def wide_part(region, width):
    """The part of REGION that is wider than WIDTH (dbu): what survives an opening by half of it."""
    half = width // 2
    return region.sized(-half).sized(half) & region


def check_rule(drawing, report, rule, layer, region, violations):
    name, _, width, run, space = rule
    width_dbu = drawing.to_dbu(width)
    run_dbu = drawing.to_dbu(run)
    space_dbu = drawing.to_dbu(space)
    search = search_distance(space)
    title = f"{layer} {name} (wider than {width:g} um, run above {run:g} um, space {space:g} um)"

    wide = wide_part(region, width_dbu)
    if wide.is_empty():
        report.figure(f"{title}: no line wider than {width:g} um")
        return
    sides = Sides(wide.edges() & region.edges())

    # Space and notch pairs of the whole layer, measured square to the edges so that each
    # pair's edges are exactly their parallel run, then kept where a run beside a wide side
    # passes the limit.
    pairs = region.space_check(drawing.to_dbu(search), False, db.Metrics.Projection,
                               None, None, None)
    least = None
    found = []
    for pair in pairs.each():
        longest = max(sides.runs(pair.first) + sides.runs(pair.second) + [0])
        if longest <= run_dbu:
            continue
        distance = pair.distance()
        if least is None or distance < least[0]:
            least = (distance, pair)
        if distance < space_dbu:
            found.append((space_dbu - distance, name, layer, space, distance, longest, pair))

    if least is None:
        report.figure(f"{title}: no metal within {search:g} um of a wide line over such a run")
        return
    distance, pair = least
    report.figure(f"{title}: least space = {drawing.um(distance):.3f} um "
                  f"at {drawing.box(pair.bbox())}")
    for _, _, _, _, distance, longest, pair in found:
        report.fail(f"{layer} {name}: space {drawing.um(distance):.3f} um beside a line wider "
                    f"than {width:g} um over a {drawing.um(longest):.3f} um run, below "
                    f"{space:g} um, at {drawing.box(pair.bbox())}")
    violations.extend(found)


def check(drawing, report):
    regions = {name: drawing.region(name, needed=False) for name in LAYERS}
    held = [name for name in LAYERS if not regions[name].is_empty()]
    empty = [name for name in LAYERS if regions[name].is_empty()]
    report.figure("layers with shapes: " + (", ".join(held) or "none"))
    if empty:
        report.figure("layers without shapes: " + ", ".join(empty))
    for layer in UNRULED:
        report.figure(f"{layer}: no wide-line spacing rule, not checked")

    violations = []
    for rule in RULES:
        layer = rule[1]
        if regions[layer].is_empty():
            continue
        check_rule(drawing, report, rule, layer, regions[layer], violations)

    if violations:
        shortfall, name, layer, space, distance, _, pair = max(violations, key=lambda item: item[0])
        report.figure(f"worst violation: {layer} {name}, space {drawing.um(distance):.3f} um, "
                      f"{drawing.um(shortfall):.3f} um below {space:g} um, "
                      f"at {drawing.box(pair.bbox())}")



if __name__ == "__main__":
    sys.exit(run_on_gds(CHECK, "Wide-line spacing of Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).", check))
