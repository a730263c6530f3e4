#!/usr/bin/env python3
"""Pin table of the channel macro"""

import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = os.path.join(ROOT, "build", "gds", "counter.gds")
BOUNDARY = (235, 4)
METALS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
EDGE = 1.0


def pins(layout, cell):
    """Return [(net, layer, edge, position)] for every pin shape of the cell, the position being
    the x of a pin on the top or bottom edge and the y of one on the left or right edge."""
    box = db.Region(cell.shapes(layout.layer(*BOUNDARY))).bbox()
    if box.empty():
        raise ValueError("the macro has no boundary on %d/%d" % BOUNDARY)
    left, bottom, right, top = (value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5 or info.layer not in METALS:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            x, y = shape.text.x * layout.dbu, shape.text.y * layout.dbu
            if y > top - EDGE:
                edge, position = "top", x - left
            elif y < bottom + EDGE:
                edge, position = "bottom", x - left
            elif x < left + EDGE:
                edge, position = "left", y - bottom
            elif x > right - EDGE:
                edge, position = "right", y - bottom
            else:
                edge, position = "inside", None
            found.append((shape.text.string, METALS[info.layer], edge, position, (x - left, y - bottom)))
    return found, (right - left, top - bottom)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=MACRO)
    arguments = parser.parse_args()
    if not os.path.exists(arguments.gds):
        print("pins: no layout %s; run make layout first" % arguments.gds)
        return 1
    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell("counter")
    if cell is None:
        print("pins: %s has no cell counter" % arguments.gds)
        return 1
    try:
        found, (width, height) = pins(layout, cell)
    except ValueError as failure:
        print("pins: %s" % failure)
        return 1

    # one row a net, its edges and positions gathered, measured from the lower left corner
    print("macro %.2f x %.2f um" % (width, height))
    rows = {}
    for net, metal, edge, position, point in found:
        entry = rows.setdefault(net, {"metals": set(), "edges": []})
        entry["metals"].add(metal)
        where = "%s at %.2f" % (edge, position) if position is not None else "inside at (%.2f, %.2f)" % point
        if where not in entry["edges"]:
            entry["edges"].append(where)
    for net in sorted(rows):
        print("%-7s %-5s %s" % (net, "/".join(sorted(rows[net]["metals"])), "; ".join(sorted(rows[net]["edges"]))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
