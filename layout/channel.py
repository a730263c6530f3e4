#!/usr/bin/env python3
"""Counter channel macro"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import bias  # noqa: E402
import stage1  # noqa: E402
import stage2  # noqa: E402
from devices import LABELS, PINS, Layout, via, wire  # noqa: E402

GDS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds", "counter.gds")

# macro edges in the stages' own x, and the pitch that follows
LEFT = -5.0
RIGHT = 65.5

# column from the bottom: bus band, stage two, gap, bias, gap, stage one mirrored, bus band
BAND = 5.0
GAP = 3.0

# bus tracks on met3, counted from each band's outer edge; no bus comes nearer the plates
TOP_BUSES = {"CLEAR": 1.0, "RANGE": 1.8, "VREF1L": 2.6, "VREF1H": 3.4}
BOTTOM_BUSES = {"VREF2L": 1.0, "VREF2H": 1.8}
BUS = 0.4

# supply stripes on met5, full height
VSS_STRIPE = 59.7
VDD_STRIPE = 64.0
STRIPE = 1.6

# bias lines from the bias block to each stage, one met3 track a net in each gap
BIAS_TRACKS = {"VBPC": 0.6, "VBP": 1.45, "VBN": 2.3}

# inter-stage nets up the left margin, and IBIAS down it on met4
MARGIN = ("STEER", "CLRI", "RANGE", "COMP2")
IBIAS_X = -4.4
SIGNAL = 0.2


def block(layout, module, name):
    """Draw a block into a cell of its own and return the cell and its ports; its labels are
    dropped, because the macro labels its own nets."""
    cell = layout.layout.create_cell(name)
    top, layout.top = layout.top, cell
    ports = module.draw(layout)
    layout.top = top
    for number in list(LABELS.values()) + list(PINS.values()):
        cell.shapes(layout.layout.layer(*number)).clear()
    return cell, ports


def placed(ports, transform):
    """Return the ports moved by a placement."""
    moved = {}
    for net, (x, y, layer) in ports.items():
        point = transform * db.DPoint(x, y)
        moved[net] = (round(point.x, 4), round(point.y, 4), layer)
    return moved


def pin(layout, layer, x, y, text, width=0.32, height=0.32):
    """Put a port label and a pin shape of the given size on metal at (x, y)."""
    top = layout.top
    top.shapes(layout.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    top.shapes(layout.pin_index[layer]).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))


def main():
    layout = Layout("counter")
    cells = {
        "stage1": block(layout, stage1, "counter_stage1"),
        "bias": block(layout, bias, "counter_bias"),
        "stage2": block(layout, stage2, "counter_stage2"),
    }
    boxes = {name: cell.dbbox() for name, (cell, _) in cells.items()}

    # place the column, mirror-symmetric about the bias block
    stage_bottom, stage_top = stage1.BOTTOM, stage1.TOP
    offsets = {}
    offsets["stage2"] = db.DTrans(db.DVector(0, BAND - stage_bottom))
    bias_y = BAND + stage_top - stage_bottom + GAP - boxes["bias"].bottom
    offsets["bias"] = db.DTrans(db.DVector(0, bias_y))
    bias_top = bias_y + boxes["bias"].top
    offsets["stage1"] = db.DTrans(db.DTrans.M0, db.DVector(0, bias_top + GAP + stage_top))
    height = bias_top + GAP + stage_top - stage_bottom + BAND
    for name, (cell, _) in cells.items():
        layout.top.insert(db.DCellInstArray(cell.cell_index(), offsets[name]))
    ports = {name: placed(cells[name][1], offsets[name]) for name in cells}
    one, two, reference = ports["stage1"], ports["stage2"], ports["bias"]
    bias_low, bias_high = bias_y + boxes["bias"].bottom, bias_top

    # buses across the whole width, joined to the stages' outer pads
    for buses, outer, stage, names in ((TOP_BUSES, height, one, {"VREF1L": "VREFL", "VREF1H": "VREFH"}),
                                        (BOTTOM_BUSES, 0.0, two, {"VREF2L": "VREFL", "VREF2H": "VREFH"})):
        side = -1 if outer else 1
        for net, depth in buses.items():
            y = outer + side * depth
            wire(layout, "met3", [(LEFT + BUS / 2, y), (RIGHT - BUS / 2, y)], BUS)
            x, pad_y, _ = stage["%s@bottom" % names.get(net, net)]
            wire(layout, "met2", [(x, pad_y), (x, y)], SIGNAL)
            via(layout, x, y, "met2", "met3")
            for end in (LEFT + 0.2, RIGHT - 0.2):
                pin(layout, "met3", end, y, net, 0.4, BUS)

    # SPAD to the top edge, WE to the bottom edge
    x, y, _ = one["SPAD@bottom"]
    wire(layout, "met2", [(x, y), (x, height - SIGNAL / 2)], SIGNAL)
    pin(layout, "met2", x, height - 0.16, "SPAD", SIGNAL, 0.32)
    x, y, _ = two["WE@bottom"]
    wire(layout, "met2", [(x, y), (x, SIGNAL / 2)], SIGNAL)
    pin(layout, "met2", x, 0.16, "WE", SIGNAL, 0.32)

    # inter-stage nets straight along the left margin, past the bias block
    for net in MARGIN:
        upper = one["%s@top" % net]
        lower = two["%s@top" % ("COMP" if net == "COMP2" else net)]
        if abs(upper[0] - lower[0]) > 1e-6:
            raise SystemExit("channel: %s leaves stage one at x %.3f and stage two at x %.3f; the margin tracks must line up" % (net, upper[0], lower[0]))
        wire(layout, "met2", [(upper[0], upper[1]), (lower[0], lower[1])], SIGNAL)

    # bias lines through the gaps, a met3 track a net on each side
    for stage, gap_low, gap_high, edge in ((one, bias_high, bias_high + GAP, "top"), (two, bias_low - GAP, bias_low, "bottom")):
        for net, depth in BIAS_TRACKS.items():
            y = gap_low + depth if edge == "top" else gap_high - depth
            source = reference["%s@%s" % (net, edge)]
            target = stage["%s@top" % net]
            for x, end in ((source[0], source[1]), (target[0], target[1])):
                wire(layout, "met2", [(x, end), (x, y)], SIGNAL)
                via(layout, x, y, "met2", "met3")
            wire(layout, "met3", [(source[0], y), (target[0], y)], SIGNAL * 2)

    # IBIAS from the bias block down the left margin to the bottom edge, on met4
    x, y, _ = reference["IBIAS@bottom"]
    jog = bias_low - GAP + 0.5
    wire(layout, "met2", [(x, y), (x, jog)], SIGNAL)
    via(layout, x, jog, "met2", "met3")
    wire(layout, "met3", [(x, jog), (IBIAS_X, jog)], SIGNAL * 2)
    via(layout, IBIAS_X, jog, "met3", "met4")
    wire(layout, "met4", [(IBIAS_X, jog), (IBIAS_X, 0.25)], 0.5)
    pin(layout, "met4", IBIAS_X, 0.25, "IBIAS", 0.5, 0.5)

    # supply stripes, tied to each block's spines or pads
    for net, x in (("VSS", VSS_STRIPE), ("VDD", VDD_STRIPE)):
        layout.box("met5", x - STRIPE / 2, 0.0, x + STRIPE / 2, height)
        for end in (0.8, height - 0.8):
            pin(layout, "met5", x, end, net, STRIPE, 1.6)
    for stage, low, high in ((one, bias_high + GAP, height - BAND), (two, BAND, bias_low - GAP)):
        for y in stripe_taps(low, high):
            via(layout, stage1.VDD_SPINE_X, y, "met3", "met5")
            via(layout, stage1.VSS_SPINE_X, y, "met3", "met4")
            wire(layout, "met4", [(VSS_STRIPE, y), (stage1.VSS_SPINE_X, y)], 1.18)
            via(layout, VSS_STRIPE, y, "met4", "met5")
    for net, x in (("VSS", VSS_STRIPE), ("VDD", VDD_STRIPE)):
        source = reference["%s@right" % net]
        wire(layout, "met3", [(source[0], source[1]), (x, source[1])], 0.5)
        via(layout, x, source[1], "met3", "met5")

    # observation labels inside
    for net, (x, y, layer) in (("DONE1", one["DONE"]), ("HOLD1", one["HOLD"]), ("HOLD2", two["HOLD"])):
        pin(layout, layer, x, y, net, 0.14, 0.14)

    # boundary for the LEF and the pitch
    layout.layout.layer(235, 4)
    layout.top.shapes(layout.layout.layer(235, 4)).insert(db.DBox(LEFT, 0.0, RIGHT, height))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print("counter: wrote %s, %.2f x %.2f um" % (os.path.relpath(GDS), RIGHT - LEFT, height))
    return 0


def stripe_taps(low, high):
    """Return the heights of the supply taps along a stage's spines, clear of its met4 HOLD run."""
    return [low + 4.0, (low + high) / 2 + 12.0, high - 4.0]


if __name__ == "__main__":
    sys.exit(main())
