"""Unit count, unit size and plate nets of the MIM capacitor array."""

import klayout.db as db

from .common import GRID, Wiring, inner_point, label_names, net_key, on_words, polygons, resolve_ports


def spans(boxes, low, high):
    """Index of each box's group of overlapping spans, counted from the lowest."""
    order = sorted(range(len(boxes)), key=lambda index: low(boxes[index]))
    groups = {}
    number = -1
    reach = None
    for index in order:
        if reach is None or low(boxes[index]) >= reach:
            number += 1
            reach = high(boxes[index])
        else:
            reach = max(reach, high(boxes[index]))
        groups[index] = number
    return groups, number + 1


def places(drawing, members, limit=3):
    words = [f"{name} at {drawing.point(box.center().x, box.center().y)}"
             for _, name, box in members[:limit]]
    if len(members) > limit:
        words.append(f"{len(members) - limit} more")
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def check_cmim_array(drawing, report, rows, columns, size):
    mim = drawing.region("MIM")
    drawing.region("Metal5")
    drawing.region("TopMetal1")

    # count and grid
    units = polygons(mim)
    boxes = [unit.bbox() for unit in units]
    expected = rows * columns
    report.figure(f"units = {len(units)} (expected {rows} x {columns} = {expected})")
    if len(units) != expected:
        report.fail(f"{len(units)} MIM units drawn, expected {rows} x {columns} = {expected}")
    row_of, row_count = spans(boxes, lambda box: box.bottom, lambda box: box.top)
    column_of, column_count = spans(boxes, lambda box: box.left, lambda box: box.right)
    report.figure(f"unit grid = {row_count} rows x {column_count} columns")
    if row_count != rows:
        report.fail(f"units stand in {row_count} rows, expected {rows}")
    if column_count != columns:
        report.fail(f"units stand in {column_count} columns, expected {columns}")
    places_in_grid = [(row_of[index], column_of[index]) for index in range(len(units))]
    names = [f"unit_{row}_{column}" for row, column in places_in_grid]

    # sizes
    asked = drawing.to_dbu(size)
    half_grid = drawing.to_dbu(GRID) / 2
    sizes = {}
    for unit, box, name, grid_place in zip(units, boxes, names, places_in_grid):
        if not unit.is_box():
            report.fail(f"{name} at {drawing.box(box)}: MIM is not a rectangle")
        sizes.setdefault((box.width(), box.height()), []).append((grid_place, name, box))

    def size_words(width, height):
        return f"{drawing.um(width):.3f} x {drawing.um(height):.3f} um"

    if len(sizes) == 1:
        width, height = next(iter(sizes))
        report.figure(f"unit size = {size_words(width, height)} (expected {size:.3f} um square)")
    else:
        found = ", ".join(f"{len(members)} of {size_words(*dimensions)}"
                          for dimensions, members in sorted(sizes.items(), key=lambda item: -len(item[1])))
        report.figure(f"unit sizes = {found} (expected {size:.3f} um square)")
    for (width, height), members in sorted(sizes.items()):
        if abs(width - asked) >= half_grid or abs(height - asked) >= half_grid:
            report.fail(f"{len(members)} unit(s) of {size_words(width, height)}, "
                        f"{places(drawing, sorted(members, key=lambda member: member[0]))}, "
                        f"expected {size:.3f} um square")
    report.figure(f"MIM area = {mim.area() * drawing.dbu ** 2:.3f} um2")

    # plates
    wiring = Wiring(drawing, devices=False, mim=True)
    ports = resolve_ports(report, wiring, ["top", "bot"])
    if ports is None:
        return
    labels = label_names(wiring)
    on_top = on_bottom = 0
    for _, unit, name in sorted(zip(places_in_grid, units, names), key=lambda item: item[0]):
        x, y = inner_point(db.Region(unit))
        center = db.Point(int(x), int(y))
        where = f"{name} at {drawing.point(center.x, center.y)}"
        top = net_key(wiring.net_at("MIM", center))
        bottom = net_key(wiring.net_at("Metal5", center))
        on_top += top == ports["top"]
        on_bottom += bottom == ports["bot"]
        if bottom is None:
            report.fail(f"{where}: no Metal5 under the MIM, so no bottom plate")
            continue
        if top == bottom:
            report.fail(f"{where} is shorted, both plates {on_words(labels, top)}")
            continue
        for plate, net, port in (("top", top, "top"), ("bottom", bottom, "bot")):
            if net == ports[port]:
                continue
            if net not in labels:
                report.fail(f"{where}: {plate} plate floats, it is on no port")
            else:
                report.fail(f"{where}: {plate} plate is {on_words(labels, net)}, not on {port}")
    report.figure(f"units with the top plate on top = {on_top} of {len(units)}")
    report.figure(f"units with the bottom plate on bot = {on_bottom} of {len(units)}")
