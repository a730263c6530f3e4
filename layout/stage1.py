#!/usr/bin/env python3
"""Counter stage one"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import comparator  # noqa: E402
import hold  # noqa: E402
import logic  # noqa: E402
from devices import Layout, label, mim, via, wire  # noqa: E402

GDS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds", "stage1.gds")

# floor plan: the MIM over the logic, the analog parts along its right edge
MIM_SIDE = 31.2
MIM_CONTACT = (30.2, 24.0)
LOGIC_AT = (0.3, 5.0)
COMPARATOR_AT = (33.5, 0.0)
HOLD_AT = (33.5, 22.6)
TRUNK_X = 33.75

# gap routes from the logic's right edge, x of each rising leg and y of its channel track
CHANNEL = {"UN": (32.2, 21.2), "CLRIB": (31.7, 21.6), "PULSE1": (31.2, 22.0)}
VREF_LEG = 31.9
CMP_LEG = 32.7

# supplies on met3: the plate carries VSS, VDD comes round the bottom
VSS_BUS_Y = 0.75
VSS_SPINE_X = 62.5
VDD_SPINE_X = 64.0
VDD_LEFT_X = -4.5
VDD_BUS_Y = -2.5
VSS_TAB_X = -2.4
SIGNAL = 0.2
SUPPLY = 0.5

# box edges, where the channel joins its nets
BOTTOM = -2.75
TOP = 48.4
PAD = 0.16

# left-margin tracks: x, and whether each runs to the bottom and to the top edge
MARGIN_TRACKS = {
    "RANGE": (-0.9, True, True),
    "SPAD": (-1.4, True, False),
    "CLEAR": (-1.9, True, False),
    "STEER": (-2.9, False, True),
    "CLRI": (-3.4, False, True),
    "COMP2": (-3.9, False, True),
}
# where the tracks pass under the logic's VDD wire on met2
HOP = (14.3, 15.86)
VBN_X = 61.8


def draw(layout):
    """Draw stage one into the layout's top cell; return its ports as {net: (x, y, layer)}, with
    the pads that the channel joins on the box's bottom and top edges."""
    # parts
    parts = {
        "logic": logic.draw(layout, *LOGIC_AT)["ports"],
        "comparator": comparator.draw(layout, *COMPARATOR_AT)["ports"],
        "hold": hold.draw(layout, *HOLD_AT)["ports"],
    }
    logic_ports, comparator_ports, hold_ports = parts["logic"], parts["comparator"], parts["hold"]

    def at(ports, net):
        return ports[net][0], ports[net][1]

    # plate, HOLD trunk, shield, threshold and comparator output
    hold_node(layout, logic_ports, comparator_ports, hold_ports, "CMP")

    # steering pulse, clear and reset request to the hold part
    for net, (leg, track) in CHANNEL.items():
        start, end = at(logic_ports, net), at(hold_ports, net)
        wire(layout, "met2", [start, (leg, start[1]), (leg, track), (end[0], track), end], SIGNAL)

    # VSS: a met3 bus from the plate along the comparator's foot to the right spine
    layout.box("met3", MIM_SIDE, VSS_BUS_Y - 0.35, VSS_SPINE_X + 0.25, VSS_BUS_Y + 0.35)
    comparator_vss, hold_vss = at(comparator_ports, "VSS"), at(hold_ports, "VSS")
    via(layout, comparator_vss[0], comparator_vss[1], "met1", "met3")
    wire(layout, "met3", [(VSS_SPINE_X, VSS_BUS_Y), (VSS_SPINE_X, hold_vss[1])], SUPPLY)
    wire(layout, "met1", [hold_vss, (VSS_SPINE_X, hold_vss[1])], 0.48)
    via(layout, VSS_SPINE_X, hold_vss[1], "met1", "met3")

    # VSS: the logic's rail to a tab of the plate at the left
    logic_vss = at(logic_ports, "VSS")
    layout.box("met3", VSS_TAB_X - 0.8, logic_vss[1] - 0.55, 0.0, logic_vss[1] + 0.55)
    via(layout, VSS_TAB_X, logic_vss[1], "met1", "met3")
    wire(layout, "met1", [(VSS_TAB_X, logic_vss[1]), logic_vss], 0.48)

    # VDD: the logic's rail round the bottom to the right spine, then to both analog parts
    logic_vdd = at(logic_ports, "VDD")
    wire(layout, "met2", [(VDD_LEFT_X, logic_vdd[1]), logic_vdd], 0.48)
    via(layout, VDD_LEFT_X, logic_vdd[1], "met2", "met3")
    wire(layout, "met3", [(VDD_LEFT_X, logic_vdd[1]), (VDD_LEFT_X, VDD_BUS_Y), (VDD_SPINE_X, VDD_BUS_Y)], SUPPLY)
    comparator_vdd, hold_vdd = at(comparator_ports, "VDD"), at(hold_ports, "VDD")
    wire(layout, "met3", [(VDD_SPINE_X, VDD_BUS_Y), (VDD_SPINE_X, hold_vdd[1])], SUPPLY)
    for point in (comparator_vdd, hold_vdd):
        wire(layout, "met1", [point, (VDD_SPINE_X, point[1])], 0.48)
        via(layout, VDD_SPINE_X, point[1], "met1", "met3")

    # VBP to both analog parts, round the right on met3
    comparator_vbp, hold_vbp = at(comparator_ports, "VBP"), at(hold_ports, "VBP")
    for point in (comparator_vbp, hold_vbp):
        via(layout, point[0], point[1], "met2", "met3")
    route = VSS_SPINE_X - 1.5
    wire(layout, "met3", [comparator_vbp, (route, comparator_vbp[1]), (route, hold_vbp[1] + 1.0), (hold_vbp[0], hold_vbp[1] + 1.0), hold_vbp], SIGNAL * 2)

    # supply spines up to the top edge, for the channel's stripes
    wire(layout, "met3", [(VSS_SPINE_X, hold_vss[1]), (VSS_SPINE_X, TOP - SUPPLY / 2)], SUPPLY)
    wire(layout, "met3", [(VDD_SPINE_X, hold_vdd[1]), (VDD_SPINE_X, TOP - SUPPLY / 2)], SUPPLY)

    # edge pads for the channel, then the label points
    ports = edges(layout, logic_ports, comparator_ports, hold_ports)
    ports.update({
        "DONE": (*at(logic_ports, "DONE"), "met2"),
        "VDD": (*comparator_vdd, "met1"),
        "VSS": (*hold_vss, "met1"),
        "HOLD": (TRUNK_X, 22.0, "met4"),
    })
    return ports


def hold_node(layout, logic_ports, comparator_ports, hold_ports, output):
    """Draw the plate, the HOLD trunk and its shield, the threshold to INM and the comparator's
    output back to the logic's pad of that name; both stages take them from here, so that both
    hold nodes see the same wires."""

    def at(ports, net):
        return ports[net][0], ports[net][1]

    # hold capacitor and the HOLD trunk on met4
    contact = mim(layout, 0.0, 0.0, MIM_SIDE, contact=MIM_CONTACT)
    hold_pad, input_pad = at(hold_ports, "HOLD"), at(comparator_ports, "INP")
    wire(layout, "met4", [contact, (TRUNK_X, contact[1])], SUPPLY)
    wire(layout, "met4", [input_pad, (TRUNK_X, input_pad[1]), (TRUNK_X, hold_pad[1]), hold_pad], SUPPLY)

    # VSS shield on met3 between the trunk and the logic nets that pass under it
    layout.box("met3", MIM_SIDE + 0.6, 20.8, TRUNK_X + 0.5, 22.4)

    # threshold to the comparator's INM
    vref, inm = at(logic_ports, "VREF"), at(comparator_ports, "INM")
    wire(layout, "met2", [vref, (VREF_LEG, vref[1]), (VREF_LEG, inm[1]), inm], SIGNAL)

    # comparator output back to the logic, on met1 where it crosses VREF
    out, cmp = at(comparator_ports, "OUT"), at(logic_ports, output)
    wire(layout, "met2", [out, (CMP_LEG, out[1])], SIGNAL)
    via(layout, CMP_LEG, out[1], "met1", "met2")
    wire(layout, "met1", [(CMP_LEG, out[1]), (CMP_LEG, cmp[1]), cmp], SIGNAL)
    via(layout, cmp[0], cmp[1], "met1", "met2")


def edges(layout, logic_ports, comparator_ports, hold_ports):
    """Bring the channel's nets to met2 pads on the box's edges; return them as ports, the bottom
    edge's as NET@bottom and the top edge's as NET@top, and each net's own name on one of them."""
    ports = {}

    def pad(net, x, y):
        layout.square("met2", x, y, 0.32)
        edge = "bottom" if y < 0 else "top"
        ports["%s@%s" % (net, edge)] = (x, y, "met2")
        ports.setdefault(net, (x, y, "met2"))

    # logic ports to their left-margin tracks, on met1 stubs that pass under the other tracks
    for net, (x, low, high) in MARGIN_TRACKS.items():
        port_x, port_y = logic_ports[net][0], logic_ports[net][1]
        via(layout, port_x, port_y, "met1", "met2")
        wire(layout, "met1", [(port_x, port_y), (x, port_y)], SIGNAL)
        via(layout, x, port_y, "met1", "met2")
        start = BOTTOM + PAD if low else port_y
        end = TOP - PAD if high else port_y
        track(layout, x, start, end)
        if low:
            pad(net, x, BOTTOM + PAD)
        if high:
            pad(net, x, TOP - PAD)

    # thresholds straight down under the plate
    for net in ("VREFL", "VREFH"):
        x, y = logic_ports[net][0], logic_ports[net][1]
        wire(layout, "met2", [(x, y), (x, BOTTOM + PAD)], SIGNAL)
        pad(net, x, BOTTOM + PAD)

    # VBN up the right margin, VBP and VBPC straight up from the hold part
    vbn = comparator_ports["VBN"]
    wire(layout, "met2", [(vbn[0], vbn[1]), (VBN_X, vbn[1]), (VBN_X, TOP - PAD)], SIGNAL)
    pad("VBN", VBN_X, TOP - PAD)
    for net in ("VBP", "VBPC"):
        x, y = hold_ports[net][0], hold_ports[net][1]
        wire(layout, "met2", [(x, y), (x, TOP - PAD)], SIGNAL)
        pad(net, x, TOP - PAD)
    return ports


def track(layout, x, start, end):
    """Run a met2 track up the left margin, hopping under VDD's met2 wire on met1."""
    low, high = min(start, end), max(start, end)
    if low < HOP[0] < high:
        wire(layout, "met2", [(x, low), (x, HOP[0])], SIGNAL)
        via(layout, x, HOP[0], "met1", "met2")
        wire(layout, "met1", [(x, HOP[0]), (x, HOP[1])], SIGNAL)
        via(layout, x, HOP[1], "met1", "met2")
        wire(layout, "met2", [(x, HOP[1]), (x, high)], SIGNAL)
    else:
        wire(layout, "met2", [(x, low), (x, high)], SIGNAL)


def main():
    layout = Layout("stage1")
    ports = draw(layout)
    for net in ("SPAD", "CLEAR", "RANGE", "VREFL", "VREFH", "COMP2", "STEER", "CLRI", "DONE", "VBN", "VBPC", "VBP", "VDD", "VSS", "HOLD"):
        x, y, layer = ports[net]
        label(layout, layer, x, y, net)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print("stage1: wrote %s" % os.path.relpath(GDS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
