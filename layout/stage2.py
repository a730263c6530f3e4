#!/usr/bin/env python3
"""Counter stage two"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import comparator  # noqa: E402
import devices  # noqa: E402
import hold  # noqa: E402
import logic  # noqa: E402
import stage1  # noqa: E402
from devices import Layout, gate_pad, grid, label, via, wire  # noqa: E402
from stage1 import (CHANNEL, CMP_LEG, COMPARATOR_AT, HOLD_AT, LOGIC_AT, MIM_SIDE, SIGNAL, SUPPLY,  # noqa: E402
                    TRUNK_X, VDD_BUS_Y, VDD_LEFT_X, VDD_SPINE_X, VSS_BUS_Y, VSS_SPINE_X, VSS_TAB_X)

GDS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds", "stage2.gds")

# box edges, where the channel joins its nets
LEFT, RIGHT = -4.75, 64.25
BOTTOM, TOP = -2.75, 48.19
PAD = 0.16

# Logic rows: the WE driver and the RANGE latch below, the WE latch and the copy of stage one's
# PULSE1 gate above, both rows against the right edge of a part as wide and tall as stage one's.
COPY = {"P1N": "P2N", "SPI": "STEER", "DONEB": "HIGH", "PULSE1": "PULSE2"}


def renamed(cell, names):
    """Return a cell of the logic tables with its nets renamed."""
    p_nets, n_nets, p_width, n_width, shift = cell
    return ([names.get(net, net) for net in p_nets], [names.get(net, net) for net in n_nets], p_width, n_width, shift)


LOWER = [
    (["WEN", "WQ", "VDD", "WEN", "WE", "WEN", "VDD", "WEN", "WE"],
     ["WEN", "WQ", "VSS", "WEN", "WE", "WEN", "VSS", "WEN", "WE"], 0.84, 0.42, 0),  # XME1, XME2 in three fingers
    (["CLRIB", "CLRI", "VDD", "RANGE", "RGN"], ["CLRIB", "CLRI", "VSS", "RANGE", "RGN"], 0.84, 0.42, 0),  # XMK1, XMG1
] + logic.LOWER[-3:]  # XMG2 to XMG5 and XMX as in stage one
UPPER = [
    (["WQB", "WQ", "VDD", "CLRIB", "WQB"], ["WQB", "WQ", None, "CLRIB", "VSS"], 0.84, 0.84, 0),  # XML3, XML4
    (["WQ", "SETN", "VDD", "WQB", "WQ"], ["WQ", "SETN", None, "WQB", "VSS"], 0.84, 0.84, 0),  # XML1, XML2
] + [renamed(cell, COPY) for cell in logic.UPPER[-3:-1]] + [  # XMS1 to XMS3 where stage one has them
    (["SETN", "COMP", "VDD", "CLRIB", "SETN"], ["SETN", "COMP", None, "CLRIB", "VSS"], 0.84, 0.84, 0),  # XMA, where XMU stands in stage one
]

# Tracks: the range select's and the copy gate's as in stage one, the left ports ordered so that
# their margin runs do not cross
LOWER_TRACKS = {net: logic.LOWER_TRACKS[net] for net in ("VREFL", "VREF", "VREFH", "RSEL", "RSELB", "CLRIB", "RL1", "RGN", "RANGE", "CLRI")}
LOWER_TRACKS.update({"WQ": 1, "WEN": 4, "WE": 6})
UPPER_TRACKS = {COPY.get(net, net): logic.UPPER_TRACKS[net] for net in ("P1N", "PULSE1", "DONEB", "CLRIB")}
UPPER_TRACKS.update({"COMP": logic.UPPER_TRACKS["CMP"], "CLRI": 0, "SETN": 0, "STEER": 1, "RANGE": 2, "WQ": 6, "WQB": 7})

PLAN = logic.Plan(
    LOWER, UPPER, LOWER_TRACKS, UPPER_TRACKS,
    left={"CLRI": "upper", "STEER": "upper", "RANGE": "upper"},
    right={"VREF": "lower", "COMP": "upper", "CLRIB": "upper", "PULSE2": "upper"},
    crossing={"RANGE": 14.25, "CLRI": 14.75, "WQ": 15.25, "CLRIB": 15.75},
    bottom=("VREFH", "VREFL", "WE", "WEN"),
    ties=("HIGH",),
    frame=logic.frame(logic.STAGE1),
    width=logic.rows(logic.STAGE1)[2],
)

# logic ports that must stand where their stage-one twins do
TWINS = {"PULSE2": "PULSE1", "CLRIB": "CLRIB", "COMP": "CMP", "VREF": "VREF"}

# hold part's pads fed from the logic; its reset request UN is tied high
FEEDS = {"PULSE1": "PULSE2", "CLRIB": "CLRIB"}

# Left margin tracks up to the top edge, at stage one's x, so that the channel joins them straight.
MARGIN_X = {"RANGE": -0.9, "STEER": -2.9, "CLRI": -3.4, "COMP": -3.9}
COMP_Y = -1.4
HOP = 0.8  # half the met1 hop under the logic's VDD wire

# right margin: VBN to the top edge, WEN from the bottom margin up to the steering driver
VBN_X = 60.45
WEN_X = 61.6
WEN_Y = -1.9
VDD_HOP_X = (61.2, 61.6, 63.6, 64.0)


def free_enable(layout, hold_ports):
    """Cut the hold part's tie of the steering NAND's enable gate to VDD and contact the gate
    between the rows instead; return the new pad.

    The hold part ties that gate high for stage one. Its pad's met1 touches the VDD strap of the
    next column, so the pad's metal goes and a new pad sits at the free feed level between the
    NMOS and PMOS rows.
    """
    pitch = hold.LOGIC_L + devices.SD
    x = grid(hold_ports["PULSE1"][0] + 2 * pitch)
    y = grid(HOLD_AT[1] + hold.P_BOTTOM + hold.P_WIDTH + 0.365)
    rail = HOLD_AT[1] + hold.LOCAL_TAP + 0.17
    cuts = [
        ("met1", (x - 0.165, y - 0.165, x + 0.165, y + 0.165)),
        ("mcon", (x - 0.085, y - 0.085, x + 0.085, y + 0.085)),
        ("met1", (x - hold.WIRE / 2, y - hold.WIRE / 2, x + hold.WIRE / 2, rail + hold.WIRE / 2)),
    ]
    unit = layout.layout.dbu
    for layer, corners in cuts:
        target = db.DBox(*corners).to_itype(unit)
        shapes = layout.top.shapes(layout.index[layer])
        found = [shape for shape in shapes.each_overlapping(target) if shape.is_box() and shape.box == target]
        if len(found) != 1:
            raise SystemExit("stage2: found %d %s shapes of the enable tie at (%.3f, %.3f); layout/hold.py has changed" % (len(found), layer, x, y))
        shapes.erase(found[0])
    pad = (x, grid(HOLD_AT[1] + hold.LEVELS[2]))
    gate_pad(layout, *pad)
    return pad


def draw(layout):
    """Draw stage two into the layout's top cell; return its ports as {net: (x, y, layer)}, with
    the pads on the box's edges also as NET@top and NET@bottom."""
    logic_part = logic.draw(layout, *LOGIC_AT, PLAN)
    logic_ports = logic_part["ports"]
    comparator_ports = comparator.draw(layout, *COMPARATOR_AT)["ports"]
    hold_ports = hold.draw(layout, *HOLD_AT)["ports"]
    reference = logic.draw(Layout("reference"), *LOGIC_AT)["ports"]
    for net, twin in TWINS.items():
        if logic_ports[net][:2] != reference[twin][:2]:
            raise SystemExit("stage2: the logic's %s stands at %s, stage one's %s at %s" % (net, logic_ports[net][:2], twin, reference[twin][:2]))

    def at(ports, net):
        return ports[net][0], ports[net][1]

    # plate, HOLD trunk, shield, threshold and comparator output, as in stage one
    stage1.hold_node(layout, logic_ports, comparator_ports, hold_ports, "COMP")

    # steering pulse and clear to the hold part by stage one's routes
    for net, (leg, track) in CHANNEL.items():
        end = at(hold_ports, net)
        start = at(logic_ports, FEEDS[net]) if net in FEEDS else at(reference, net)
        wire(layout, "met2", [start, (leg, start[1]), (leg, track), (end[0], track), end], SIGNAL)

    # Tie the reset request high from the logic's VDD rail, so that its wire under the trunk is stage one's UN.
    logic_vdd, request = at(logic_ports, "VDD"), at(reference, "UN")
    wire(layout, "met2", [(logic_part["box"][2] - logic.EDGE, logic_vdd[1]), (request[0], logic_vdd[1]), request], SIGNAL)

    # VSS: a met3 bus from the plate along the comparator's foot to the right spine
    layout.box("met3", MIM_SIDE, VSS_BUS_Y - 0.35, VSS_SPINE_X + 0.25, VSS_BUS_Y + 0.35)
    comparator_vss, hold_vss = at(comparator_ports, "VSS"), at(hold_ports, "VSS")
    via(layout, comparator_vss[0], comparator_vss[1], "met1", "met3")
    wire(layout, "met1", [hold_vss, (VSS_SPINE_X, hold_vss[1])], 0.48)
    via(layout, VSS_SPINE_X, hold_vss[1], "met1", "met3")

    # VSS: the logic's rail to a tab of the plate at the left
    logic_vss = at(logic_ports, "VSS")
    layout.box("met3", VSS_TAB_X - 0.8, logic_vss[1] - 0.55, 0.0, logic_vss[1] + 0.55)
    via(layout, VSS_TAB_X, logic_vss[1], "met1", "met3")
    wire(layout, "met1", [(VSS_TAB_X, logic_vss[1]), logic_vss], 0.48)

    # VDD: the logic's rail round the bottom, under the VSS spine on met2, to the right spine
    wire(layout, "met2", [(VDD_LEFT_X, logic_vdd[1]), logic_vdd], 0.48)
    via(layout, VDD_LEFT_X, logic_vdd[1], "met2", "met3")
    wire(layout, "met3", [(VDD_LEFT_X, logic_vdd[1]), (VDD_LEFT_X, VDD_BUS_Y), (VDD_HOP_X[1], VDD_BUS_Y)], SUPPLY)
    wire(layout, "met2", [(VDD_HOP_X[0], VDD_BUS_Y), (VDD_HOP_X[-1], VDD_BUS_Y)], 0.48)
    for x in VDD_HOP_X:
        via(layout, x, VDD_BUS_Y, "met2", "met3")
    layout.box("met3", VDD_HOP_X[2], VDD_BUS_Y - SUPPLY / 2, VDD_SPINE_X, VDD_BUS_Y + SUPPLY / 2)
    comparator_vdd, hold_vdd = at(comparator_ports, "VDD"), at(hold_ports, "VDD")
    for point in (comparator_vdd, hold_vdd):
        wire(layout, "met1", [point, (VDD_SPINE_X, point[1])], 0.48)
        via(layout, VDD_SPINE_X, point[1], "met1", "met3")

    # supply spines from the bottom edge to the top edge
    for x in (VSS_SPINE_X, VDD_SPINE_X):
        wire(layout, "met3", [(x, BOTTOM + SUPPLY / 2), (x, TOP - SUPPLY / 2)], SUPPLY)

    # VBP to both analog parts, round the right on met3
    comparator_vbp, hold_vbp = at(comparator_ports, "VBP"), at(hold_ports, "VBP")
    for point in (comparator_vbp, hold_vbp):
        via(layout, point[0], point[1], "met2", "met3")
    route = VSS_SPINE_X - 1.5
    wire(layout, "met3", [comparator_vbp, (route, comparator_vbp[1]), (route, hold_vbp[1] + 1.0), (hold_vbp[0], hold_vbp[1] + 1.0), hold_vbp], SIGNAL * 2)

    # WE latch's complement to the steering driver's enable, round the bottom and up the right margin
    enable = free_enable(layout, hold_ports)
    wen = at(logic_ports, "WEN")
    wire(layout, "met2", [wen, (wen[0], WEN_Y)], SIGNAL)
    via(layout, wen[0], WEN_Y, "met1", "met2")
    wire(layout, "met1", [(wen[0], WEN_Y), (WEN_X, WEN_Y)], SIGNAL)
    via(layout, WEN_X, WEN_Y, "met1", "met2")
    wire(layout, "met2", [(WEN_X, WEN_Y), (WEN_X, enable[1])], SIGNAL)
    via(layout, WEN_X, enable[1], "met1", "met2")
    wire(layout, "met1", [(WEN_X, enable[1]), enable], SIGNAL)
    return edges(layout, logic_ports, comparator_ports, hold_ports)


def edges(layout, logic_ports, comparator_ports, hold_ports):
    """Bring the channel's nets to met2 pads on the box's edges and return every port."""
    ports = {}

    def pad(net, x, y):
        layout.square("met2", x, y, 0.32)
        ports["%s@%s" % (net, "bottom" if y < 0 else "top")] = (x, y, "met2")
        ports.setdefault(net, (x, y, "met2"))

    # logic inputs from the left edge of the logic, up the left margin
    for net in ("CLRI", "STEER", "RANGE"):
        x, y = MARGIN_X[net], logic_ports[net][1]
        wire(layout, "met2", [logic_ports[net][:2], (x, y), (x, TOP - PAD)], SIGNAL)
        pad(net, x, TOP - PAD)

    # comparator output down from its leg, along the bottom margin on met1, then up the left
    # margin on met2, hopping under the logic's VDD wire
    x, vdd = MARGIN_X["COMP"], logic_ports["VDD"][1]
    wire(layout, "met1", [(CMP_LEG, comparator_ports["OUT"][1]), (CMP_LEG, COMP_Y), (x, COMP_Y)], SIGNAL)
    via(layout, x, COMP_Y, "met1", "met2")
    wire(layout, "met2", [(x, COMP_Y), (x, vdd - HOP)], SIGNAL)
    via(layout, x, vdd - HOP, "met1", "met2")
    wire(layout, "met1", [(x, vdd - HOP), (x, vdd + HOP)], SIGNAL)
    via(layout, x, vdd + HOP, "met1", "met2")
    wire(layout, "met2", [(x, vdd + HOP), (x, TOP - PAD)], SIGNAL)
    pad("COMP", x, TOP - PAD)

    # thresholds and WE straight down under the plate
    for net in ("VREFL", "VREFH", "WE"):
        x, y = logic_ports[net][:2]
        wire(layout, "met2", [(x, y), (x, BOTTOM + PAD)], SIGNAL)
        pad(net, x, BOTTOM + PAD)

    # VBN up the right margin, VBP and VBPC straight up from the hold part
    vbn = comparator_ports["VBN"]
    wire(layout, "met2", [vbn[:2], (VBN_X, vbn[1]), (VBN_X, TOP - PAD)], SIGNAL)
    pad("VBN", VBN_X, TOP - PAD)
    for net in ("VBP", "VBPC"):
        x, y = hold_ports[net][:2]
        wire(layout, "met2", [(x, y), (x, TOP - PAD)], SIGNAL)
        pad(net, x, TOP - PAD)

    # supplies on their spines, and HOLD where stage one labels it
    for net, x in (("VSS", VSS_SPINE_X), ("VDD", VDD_SPINE_X)):
        ports["%s@bottom" % net] = (x, BOTTOM + SUPPLY / 2, "met3")
        ports["%s@top" % net] = (x, TOP - SUPPLY / 2, "met3")
        ports[net] = ports["%s@top" % net]
    ports["HOLD"] = (TRUNK_X, 22.0, "met4")
    return ports


def main():
    layout = Layout("stage2")
    ports = draw(layout)
    for net in ("VDD", "VSS", "VBP", "VBPC", "VBN", "STEER", "CLRI", "RANGE", "VREFL", "VREFH", "COMP", "WE", "HOLD"):
        x, y, layer = ports[net]
        label(layout, layer, x, y, net)
    box = layout.top.dbbox()
    if box.left < LEFT - 1e-6 or box.right > RIGHT + 1e-6 or box.bottom < BOTTOM - 1e-6 or box.top > TOP + 1e-6:
        raise SystemExit("stage2: the box %s leaves %.2f to %.2f by %.2f to %.2f" % (box, LEFT, RIGHT, BOTTOM, TOP))

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print("stage2: wrote %s, box %.2f to %.2f by %.2f to %.2f" % (os.path.relpath(GDS), box.left, box.right, box.bottom, box.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
