"""Finger count, thick oxide and gate straps of the pass array."""

import klayout.db as db

from .common import Wiring, polygons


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
