"""Rows, branches and dummies of the cascoded current mirror."""

import klayout.db as db

from .common import check_dummies, check_wells, on_words, read_rows, shorted
from .rings import check_ring, check_sub_ring_round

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
