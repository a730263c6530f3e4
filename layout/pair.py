#!/usr/bin/env python3
"""Two channel macros side by side"""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = os.path.join(ROOT, "build", "gds", "counter.gds")
GDS = os.path.join(ROOT, "build", "gds", "counter_pair.gds")
BOUNDARY = (235, 4)

# nets that each channel keeps, and the buses that abutment joins
OWN = ("IBIAS", "SPAD", "WE", "DONE1", "HOLD1", "HOLD2")
SUPPLIES = ("VDD", "VSS")


def main():
    if not os.path.exists(MACRO):
        print("pair: no macro %s; run layout/channel.py first" % os.path.relpath(MACRO))
        return 1
    layout = db.Layout()
    layout.read(MACRO)
    macro = layout.cell("counter")
    if macro is None:
        print("pair: %s has no cell counter" % os.path.relpath(MACRO))
        return 1

    # read the macro's labels and pitch, then take the labels off the macro
    boundary = db.Region(macro.shapes(layout.layer(*BOUNDARY))).bbox()
    if boundary.empty():
        print("pair: the macro has no boundary on %d/%d" % BOUNDARY)
        return 1
    pitch = boundary.width() * layout.dbu
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            for shape in macro.shapes(index).each():
                if shape.is_text():
                    labels.append((info.layer, shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
            macro.shapes(index).clear()

    # two instances at the pitch, their buses touching at the shared edge
    pair = layout.create_cell("counter_pair")
    for offset in (0.0, pitch):
        pair.insert(db.DCellInstArray(macro.cell_index(), db.DTrans(db.DVector(offset, 0.0))))

    # label each channel's own pins, the supplies of both, and the buses once at each outer end
    left, right = boundary.left * layout.dbu, boundary.right * layout.dbu + pitch
    for metal, text, x, y in labels:
        for suffix, offset in (("_A", 0.0), ("_B", pitch)):
            if text in OWN:
                name = text + suffix
            elif text in SUPPLIES:
                name = text
            elif abs(x + offset - left) < 1.0 or abs(x + offset - right) < 1.0:
                name = text
            else:
                continue
            put(layout, pair, metal, name, x + offset, y)
    pair.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(left, 0.0, right, boundary.height() * layout.dbu))

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    pair.write(GDS)
    print("pair: wrote %s, two channels at a pitch of %.2f um" % (os.path.relpath(GDS), pitch))
    return 0


def put(layout, cell, metal, text, x, y):
    """Put a label and a small pin shape on the metal of the given GDS layer number."""
    cell.shapes(layout.layer(metal, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    cell.shapes(layout.layer(metal, 16)).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


if __name__ == "__main__":
    sys.exit(main())
