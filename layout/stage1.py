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


def main():
    layout = Layout("stage1")

    # parts
    parts = {
        "logic": logic.draw(layout, *LOGIC_AT)["ports"],
        "comparator": comparator.draw(layout, *COMPARATOR_AT)["ports"],
        "hold": hold.draw(layout, *HOLD_AT)["ports"],
    }
    logic_ports, comparator_ports, hold_ports = parts["logic"], parts["comparator"], parts["hold"]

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
    out, cmp = at(comparator_ports, "OUT"), at(logic_ports, "CMP")
    wire(layout, "met2", [out, (CMP_LEG, out[1])], SIGNAL)
    via(layout, CMP_LEG, out[1], "met1", "met2")
    wire(layout, "met1", [(CMP_LEG, out[1]), (CMP_LEG, cmp[1]), cmp], SIGNAL)
    via(layout, cmp[0], cmp[1], "met1", "met2")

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

    # ports
    for net in ("SPAD", "CLEAR", "RANGE", "VREFL", "VREFH", "COMP2", "STEER", "CLRI", "DONE"):
        label(layout, "met2", *at(logic_ports, net), net)
    label(layout, "met2", *at(comparator_ports, "VBN"), "VBN")
    label(layout, "met2", *at(hold_ports, "VBPC"), "VBPC")
    label(layout, "met2", *hold_vbp, "VBP")
    label(layout, "met1", *comparator_vdd, "VDD")
    label(layout, "met1", *hold_vss, "VSS")
    label(layout, "met4", TRUNK_X, 22.0, "HOLD")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print("stage1: wrote %s" % os.path.relpath(GDS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
