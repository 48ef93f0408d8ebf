"""Unit size, series chain, taps and end dummies of the rppd ladder."""

import re

import klayout.db as db

from .common import GRID, Wiring, inner_point, label_names, net_key, on_words, polygons, resolve_ports
from .rings import check_ring


class Resistor:
    """One rppd body with the nets of the GatPoly heads at its ends."""

    def __init__(self, drawing, body, heads):
        self.body = body
        self.box = body.bbox()
        self.heads = heads
        self.position = None
        extent = db.Box(self.box)
        for _, head in heads:
            extent += head
        self.extent = extent
        center = self.box.center()
        self.where = drawing.point(center.x, center.y)

        # Current runs from head to head, so L lies along the line between them.
        along_y = True
        if len(heads) == 2:
            first, second = (head.center() for _, head in heads)
            along_y = abs(second.y - first.y) >= abs(second.x - first.x)
        self.width = self.box.width() if along_y else self.box.height()
        self.length = self.box.height() if along_y else self.box.width()

    def nets(self):
        return [net for net, _ in self.heads]


def read_resistors(drawing, wiring):
    poly = drawing.region("GatPoly")
    resistors = []
    for body in polygons(drawing.region("PolyRes")):
        heads = []
        for head in polygons(poly.interacting(db.Region(body).sized(1))):
            x, y = inner_point(db.Region(head))
            heads.append((net_key(wiring.net_at("GatPoly", db.Point(int(x), int(y)))), head.bbox()))
        resistors.append(Resistor(drawing, body, heads))
    return resistors


def rows_from_bottom(drawing, resistors):
    """Units grouped by overlapping y spans, row 0 at the vss end like the generator."""
    groups = []
    for resistor in sorted(resistors, key=lambda item: (item.extent.bottom, item.extent.left)):
        if groups and resistor.extent.bottom < groups[-1][1]:
            groups[-1][0].append(resistor)
            groups[-1][1] = max(groups[-1][1], resistor.extent.top)
        else:
            groups.append([[resistor], resistor.extent.top])
    rows = []
    for number, (members, _) in enumerate(groups):
        middle = sum(member.box.center().y for member in members) / len(members)
        members.sort(key=lambda item: item.box.center().x)
        rows.append((f"row {number} at y = {drawing.um(middle):.3f} um", members))
    return rows


def trace_chain(report, resistors, ports, labels):
    """Walks from vss to top through units with one head on the joint reached so far.

    Returns the net after each chain position, the joints, with joints[0] on vss.
    """
    vss, top = ports["vss"], ports["top"]
    joints = [vss]
    current = vss
    while current != top:
        steps = [resistor for resistor in resistors
                 if resistor.position is None and len(resistor.heads) == 2
                 and resistor.nets().count(current) == 1]
        position = len(joints) - 1

        # A unit whose far head goes nowhere is a stub, a dummy with one tie cut for example,
        # so it does not make a branch of the chain.
        if len(steps) > 1:
            onward = [step for step in steps if leads_on(resistors, step, current, top)]
            if len(onward) == 1:
                steps = onward
        if not steps:
            if position == 0:
                report.fail("no unit has one head on vss, so the chain does not start")
            else:
                report.fail(f"chain stops after unit {position} at {last.where}, its free head "
                            f"{on_words(labels, current)} reaches no further unit, so top is not reached")
            break
        if len(steps) > 1:
            where = ", ".join(step.where for step in steps)
            report.fail(f"chain branches after unit {position}: {len(steps)} units have a head "
                        f"on that joint, at {where}")
            break
        last = steps[0]
        last.position = position + 1
        current = far_net(last, current)
        joints.append(current)
    return joints


def far_net(resistor, net):
    nets = resistor.nets()
    return nets[1] if nets[0] == net else nets[0]


def leads_on(resistors, step, current, top):
    far = far_net(step, current)
    return far == top or any(other is not step and other.position is None and far in other.nets()
                             for other in resistors)


def head_words(labels, resistor):
    nets = resistor.nets()
    if len(nets) == 2 and nets[0] == nets[1]:
        return f"its heads shorted together {on_words(labels, nets[0])}"
    if not any(net in labels for net in nets):
        return "no head on a port"
    return "its heads " + " and ".join(on_words(labels, net) for net in nets)


def check_rppd_ladder(drawing, report, units, rows, width, length, taps, rings=False):
    for name in ("PolyRes", "GatPoly", "Cont", "Metal1"):
        drawing.region(name)
    wiring = Wiring(drawing, devices=True)
    resistors = read_resistors(drawing, wiring)

    # heads and sizes
    for resistor in resistors:
        if len(resistor.heads) != 2:
            report.fail(f"unit at {resistor.where} has {len(resistor.heads)} GatPoly head(s), expected 2")
    sizes = {}
    for resistor in resistors:
        sizes.setdefault((resistor.width, resistor.length), []).append(resistor)

    def size_words(size):
        return f"W {drawing.um(size[0]):.3f} um, L {drawing.um(size[1]):.3f} um"

    asked = (drawing.to_dbu(width), drawing.to_dbu(length))
    half_grid = drawing.to_dbu(GRID) / 2
    if len(sizes) == 1:
        report.figure(f"unit size = {size_words(next(iter(sizes)))} "
                      f"(expected W {width:.3f} um, L {length:.3f} um)")
    else:
        found = ", ".join(f"{len(members)} of {size_words(size)}"
                          for size, members in sorted(sizes.items(), key=lambda item: -len(item[1])))
        report.figure(f"unit sizes = {found} (expected W {width:.3f} um, L {length:.3f} um)")
    for size, members in sorted(sizes.items()):
        if any(abs(drawn - wanted) >= half_grid for drawn, wanted in zip(size, asked)):
            shown = ", ".join(member.where for member in members[:3])
            if len(members) > 3:
                shown += f" and {len(members) - 3} more"
            report.fail(f"{len(members)} unit(s) of {size_words(size)} at {shown}, "
                        f"expected W {width:.3f} um, L {length:.3f} um")

    ports = resolve_ports(report, wiring, ["vss", "top"])
    if ports is None:
        return
    labels = label_names(wiring)

    # chain from vss to top
    joints = trace_chain(report, resistors, ports, labels)
    chain = len(joints) - 1
    report.figure(f"units in the chain from vss to top = {chain} (expected {units})")
    if joints[-1] == ports["top"] and chain != units:
        report.fail(f"{chain} units in the chain from vss to top, expected {units}")

    # rows and their end dummies
    def dummy(resistor):
        return resistor.position is None and resistor.nets() == [ports["vss"], ports["vss"]]

    def describe(resistor):
        if resistor.position is not None:
            return f"unit {resistor.position} of the chain"
        return f"a unit outside the chain, {head_words(labels, resistor)},"

    found_rows = rows_from_bottom(drawing, resistors)
    report.figure(f"rows = {len(found_rows)} (expected {rows})")
    if len(found_rows) != rows:
        report.fail(f"units stand in {len(found_rows)} rows, expected {rows}")
    for name, members in found_rows:
        left = 0
        while left < len(members) and dummy(members[left]):
            left += 1
        right = 0
        while right < len(members) - left and dummy(members[-1 - right]):
            right += 1
        positions = [member.position for member in members if member.position is not None]
        held = f"units {min(positions)} to {max(positions)}" if positions else "no chain unit"
        report.figure(f"{name}: {held}, dummies at the left end {left}, at the right end {right}")
        for side, count, member in (("left", left, members[0]), ("right", right, members[-1])):
            if count == 0:
                report.fail(f"{name}: no dummy at the {side} end, it holds {describe(member)} "
                            f"at {member.where}")
        # an end unit that is no dummy has its finding above
        for member in members[max(left, 1):len(members) - max(right, 1)]:
            if member.position is None:
                report.fail(f"{name}: unit at {member.where} lies outside the chain, "
                            f"{head_words(labels, member)}")

    # taps on their joints
    names = ["tap"] if len(taps) == 1 else [f"tap{number}" for number in range(1, len(taps) + 1)]
    for port in sorted(wiring.ports):
        if re.fullmatch(r"tap\d*", port) and port not in names:
            report.fail(f"port {port} is labelled, but the taps asked are {', '.join(names)}")
    for name, tap in zip(names, taps):
        net = wiring.port_net(report, name)
        if net is None:
            continue
        net = net_key(net)
        if net == ports["vss"]:
            report.figure(f"{name} position = on vss (expected after unit {tap})")
            report.fail(f"{name} sits on vss, before unit 1, asked after unit {tap}")
        elif net == ports["top"]:
            report.figure(f"{name} position = on top (expected after unit {tap})")
            report.fail(f"{name} sits on top, after the last unit, asked after unit {tap}")
        elif net in joints:
            position = joints.index(net)
            report.figure(f"{name} position = after unit {position} (expected after unit {tap})")
            if position != tap:
                report.fail(f"{name} sits after unit {position}, asked {tap}")
        else:
            report.figure(f"{name} position = off the chain (expected after unit {tap})")
            report.fail(f"{name} sits on no joint of the chain, asked after unit {tap}")

    # substrate ring round the units
    if rings:
        check_ring(drawing, report, wiring, "sub", drawing.region("PolyRes"), "every unit", "vss")
