#!/usr/bin/env python3
"""Counter bias block"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import Layout, Mos, Row, gate_pad, label, resistor, tap, via, wire  # noqa: E402
from hold import column_strap, gate_bar  # noqa: E402

GDS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds", "bias.gds")

WIDTH = 60.0
SIGNAL = 0.2
EDGE = 0.16

# heights above the block's bottom edge
VSS_RAIL = 0.3
RIGHT_ROW = 1.165
MIRROR = RIGHT_ROW + 5.52
CAP_ROW = MIRROR + 2
LEFT_ROW = CAP_ROW - 7.67  # the weak diode's row just fits between the NMOS bias and the decoupling
NMOS_ROW = 1.12
DIODE_ROW = LEFT_ROW + 5.8
GAP_TAP = LEFT_ROW + 6.5
WELL_BOTTOM = 0.6

# The reference stands at the stages' mirror x, so that its columns line up with both copies.
MIRROR_X = 34.5

# vertical trunks, each net's top and bottom pads at the same x
VBN_X = 33.0
VBPC_X = 44.11
VBP_X = 46.98
IBIAS_X = 3.0

# horizontal met3 tracks
IBIAS_Y = 1.6
VBP_LINK_Y = 4.1
VBPC_Y = 5.35
VBP_Y = 18.5

# drain nets on met2, and DREF on met1 under the reference
DN_Y = 3.9
DC_Y = LEFT_ROW + 6.285
DREF_Y = MIRROR - 0.26

# supply via stacks from the met1 rails to the met3 rails
VDD_VIAS = [5.0, 16.0, 36.5, 52.0, 57.0]
VSS_VIAS = [27.5, 30.0]


def draw(layout):
    # place the reference leg
    mirror = Mos(layout, MIRROR_X, MIRROR, "pfet_01v8_lvt", 24, 12, fingers=2, gate="above")  # the stages' two 12/12 fingers sharing DREF
    vdd_rail = mirror.top + 0.39
    height = vdd_rail + 0.5
    top_pad_y = height - EDGE
    cascode = Row(layout, 34.3, RIGHT_ROW, "pfet_01v8_lvt", 2, 0.5, [None, None])  # the stages' HOLD-leg cascode, two 2 um fingers around IBIAS
    switch = Row(layout, 35.27, 4.0, "pfet_01v8_lvt", 1, 0.35, ["above"])  # one finger of the steering pair
    strap_bp = resistor(layout, 37.3, IBIAS_Y + 0.25, 0.5, 2)

    # place the NMOS bias and the cascode bias
    pmos_n = Mos(layout, 0.5, LEFT_ROW, "pfet_01v8_lvt", 15.99, 8, fingers=3, gate="below")  # three 5.33 um fingers, within 0.1 % of 16
    diode_c = Row(layout, 0.5, DIODE_ROW, "pfet_01v8_lvt", 1, 8, ["above"])
    diode_n = Mos(layout, 26.6, NMOS_ROW, "nfet_01v8", 2, 4, gate="above")  # shares its gate bar with the sink above
    sink_c = Mos(layout, 26.6, NMOS_ROW + 2.73, "nfet_01v8", 1, 4, gate="below")
    strap_dn = resistor(layout, 31.8, IBIAS_Y + 0.25, 0.5, 2)
    strap_pc = resistor(layout, 31.8, VBPC_Y + 0.25, 0.5, 2)

    # place the decoupling
    cap_bp = Mos(layout, 1.44, CAP_ROW, "pfet_01v8", 20, 10, fingers=2, gate="above")
    cap_bc = Mos(layout, 38.5, RIGHT_ROW, "pfet_01v8", 10, 10, fingers=2, gate="below")  # two 5 um fingers fit under the reference
    cap_bn = Mos(layout, 22.92, CAP_ROW, "nfet_01v8", 10, 10, gate="above")

    # Run the reference's well down to the bottom edge and tap it there, because the top rail
    # leaves the lower decoupling out of latch-up reach.
    layout.box("nwell", 33.9, 0.0, 59.7, height)
    layout.box("nwell", 0.32, WELL_BOTTOM, 25.96, CAP_ROW - 0.385)
    layout.box("nwell", 1.26, CAP_ROW - 0.435, 22.58, height)
    tap(layout, 34.1, vdd_rail - 0.17, 25.3, "ntap")
    tap(layout, 34.1, 0.18, 25.3, "ntap")
    tap(layout, 1.5, vdd_rail - 0.17, 20.7, "ntap")
    tap(layout, 9.5, GAP_TAP - 0.17, 12.9, "ntap")
    tap(layout, 23.0, vdd_rail - 0.17, 10.5, "ptap")
    tap(layout, 26.45, VSS_RAIL - 0.17, 7.25, "ptap")

    # draw the met1 rails
    layout.box("met1", 34.0, vdd_rail - 0.25, 59.5, vdd_rail + 0.25)
    layout.box("met1", 1.4, vdd_rail - 0.25, 22.3, vdd_rail + 0.25)
    layout.box("met1", 22.9, vdd_rail - 0.25, 33.6, vdd_rail + 0.25)
    layout.box("met1", 9.47, GAP_TAP - 0.25, 22.43, GAP_TAP + 0.25)

    # merge the implants across the gaps between PMOS rows
    layout.box("psdm", 0.375, DIODE_ROW - 0.5, 9.265, DIODE_ROW)
    layout.box("lvtn", 0.32, DIODE_ROW - 0.4, 9.32, DIODE_ROW)
    layout.box("psdm", 38.375, MIRROR - 0.5, 59.585, MIRROR)

    # tie the PMOS to VDD
    for column in mirror.sources:
        column_strap(layout, column, mirror.top - 0.6, vdd_rail)
    for column in cap_bp.sources:
        column_strap(layout, column, cap_bp.top - 0.6, vdd_rail)
    for column in cap_bp.columns[1:]:
        column_strap(layout, column, GAP_TAP, CAP_ROW)
    column_strap(layout, cap_bc.columns[-1], 0.35, MIRROR + 0.2)
    for column in cap_bc.columns[:2]:
        via(layout, column, 5.5, "met1", "met2")
        wire(layout, "met2", [(column, 5.5), (column, vdd_rail)], SIGNAL)
        via(layout, column, vdd_rail, "met1", "met2")
    column_strap(layout, pmos_n.sources[1], LEFT_ROW + 5, GAP_TAP)
    column_strap(layout, pmos_n.sources[0], LEFT_ROW + 5, DIODE_ROW + 0.1)
    jog = CAP_ROW - 0.435
    wire(layout, "met1", [(diode_c.columns[0], DIODE_ROW + 0.9), (diode_c.columns[0], jog), (cap_bp.columns[0], jog), (cap_bp.columns[0], CAP_ROW)], SIGNAL)

    # tie the NMOS to VSS
    for column in cap_bn.columns:
        column_strap(layout, column, cap_bn.top - 0.6, vdd_rail)
    column_strap(layout, cap_bn.columns[1], VSS_RAIL, CAP_ROW + 0.1)
    column_strap(layout, diode_n.sources[0], VSS_RAIL, 4.9)

    # join SREF and DREF, and tie the switch gate to VSS
    column_strap(layout, cascode.columns[0], RIGHT_ROW + 1.9, 3.7)
    column_strap(layout, cascode.columns[2], RIGHT_ROW + 1.9, 4.1)
    wire(layout, "met1", [(cascode.columns[0], 3.6), (cascode.columns[2], 3.6)], SIGNAL)
    wire(layout, "met1", [switch.pads[0], (cap_bn.columns[1], switch.pads[0][1])], SIGNAL)
    dref = switch.columns[0]
    via(layout, dref, 4.5, "met1", "met2")
    wire(layout, "met2", [(dref, 4.5), (dref, DREF_Y)], SIGNAL)
    via(layout, dref, DREF_Y, "met1", "met2")
    column_strap(layout, mirror.drains[0], DREF_Y - 0.1, MIRROR + 0.2)
    wire(layout, "met1", [(dref, DREF_Y), (mirror.drains[0], DREF_Y)], SIGNAL)

    # IBIAS to the bottom left on met3
    ibias = cascode.columns[1]
    via(layout, ibias, IBIAS_Y, "met1", "met3")
    via(layout, strap_bp[0][0], IBIAS_Y, "met1", "met3")
    via(layout, IBIAS_X, IBIAS_Y, "met2", "met3")
    wire(layout, "met3", [(IBIAS_X, IBIAS_Y), strap_bp[0]], 0.3)
    wire(layout, "met2", [(IBIAS_X, IBIAS_Y), (IBIAS_X, EDGE)], SIGNAL)

    # VBP: the trunk, the strap, the decoupling and the NMOS bias
    wire(layout, "met2", [(VBP_X, EDGE), (VBP_X, top_pad_y)], SIGNAL)
    via(layout, *mirror.gate, "met1", "met2")
    via(layout, *strap_bp[1], "met1", "met3")
    via(layout, VBP_X, VBP_LINK_Y, "met2", "met3")
    wire(layout, "met3", [strap_bp[1], (VBP_X, VBP_LINK_Y)], 0.3)
    via(layout, VBP_X, VBP_Y, "met2", "met3")
    via(layout, cap_bp.gate[0], VBP_Y, "met2", "met3")
    wire(layout, "met3", [(cap_bp.gate[0], VBP_Y), (VBP_X, VBP_Y)], 0.3)
    via(layout, *cap_bp.gate, "met1", "met2")
    end_pad = (0.985, pmos_n.gate[1])
    gate_pad(layout, *end_pad)
    via(layout, *end_pad, "met1", "met2")
    wire(layout, "met2", [(cap_bp.gate[0], VBP_Y), cap_bp.gate, (end_pad[0], cap_bp.gate[1]), end_pad], SIGNAL)

    # VBPC: the trunk, the replica cascode, the decoupling and the strap from DC
    wire(layout, "met2", [(VBPC_X, EDGE), (VBPC_X, top_pad_y)], SIGNAL)
    cascode_pad = gate_bar(layout, cascode.gates, 0.5, RIGHT_ROW, 36.56)
    wire(layout, "met1", [cascode_pad, cap_bc.gate], SIGNAL)
    via(layout, VBPC_X, cascode_pad[1], "met1", "met2")
    via(layout, *strap_pc[0], "met1", "met3")
    via(layout, VBPC_X, VBPC_Y, "met2", "met3")
    wire(layout, "met3", [strap_pc[0], (VBPC_X, VBPC_Y)], 0.3)

    # VBN: the trunk, the diode, the sink gate, the decoupling and the strap from DN
    wire(layout, "met2", [(VBN_X, EDGE), (VBN_X, top_pad_y)], SIGNAL)
    drain = diode_n.drains[0]
    column_strap(layout, drain, NMOS_ROW + 1.9, diode_n.gate[1] + 0.1)
    wire(layout, "met1", [diode_n.gate, (drain, diode_n.gate[1])], SIGNAL)
    via(layout, drain, 2.2, "met1", "met2")
    wire(layout, "met2", [(drain, 2.2), (VBN_X, 2.2)], SIGNAL)
    via(layout, *strap_dn[0], "met1", "met2")
    wire(layout, "met2", [strap_dn[0], (VBN_X, strap_dn[0][1])], SIGNAL)
    via(layout, *cap_bn.gate, "met1", "met2")
    wire(layout, "met2", [cap_bn.gate, (VBN_X, cap_bn.gate[1])], SIGNAL)

    # DN from the NMOS bias device's drains to its strap
    for column in pmos_n.drains:
        via(layout, column, DN_Y, "met1", "met2")
    via(layout, *strap_dn[1], "met1", "met2")
    wire(layout, "met2", [(pmos_n.drains[0], DN_Y), (strap_dn[1][0], DN_Y), strap_dn[1]], SIGNAL)

    # DC from the weak diode to the cascode-bias sink and its strap
    diode_drain = diode_c.columns[1]
    column_strap(layout, diode_drain, DIODE_ROW + 0.9, diode_c.pads[0][1] + 0.1)
    wire(layout, "met1", [diode_c.pads[0], (diode_drain, diode_c.pads[0][1])], SIGNAL)
    via(layout, diode_drain, DC_Y, "met1", "met2")
    sink = sink_c.drains[0]
    via(layout, sink, 4.45, "met1", "met2")
    via(layout, *strap_pc[1], "met1", "met2")
    wire(layout, "met2", [(diode_drain, DC_Y), (strap_pc[1][0], DC_Y), strap_pc[1]], SIGNAL)
    wire(layout, "met2", [(sink, 4.45), (sink, DC_Y)], SIGNAL)

    # supplies on met3 to the right edge
    layout.box("met3", 1.4, vdd_rail - 0.25, WIDTH, vdd_rail + 0.25)
    layout.box("met3", 0.0, VSS_RAIL - 0.25, WIDTH, VSS_RAIL + 0.25)
    for x in VDD_VIAS:
        via(layout, x, vdd_rail, "met1", "met3")
    for x in VSS_VIAS:
        via(layout, x, VSS_RAIL, "met1", "met3")

    # draw the edge pads, each also under its edge's name
    ports = {}
    for net, x in (("VBN", VBN_X), ("VBPC", VBPC_X), ("VBP", VBP_X)):
        for side, y in (("top", top_pad_y), ("bottom", EDGE)):
            layout.square("met2", x, y, 0.32)
            ports["%s@%s" % (net, side)] = (x, y, "met2")
        ports[net] = ports[net + "@top"]
    layout.square("met2", IBIAS_X, EDGE, 0.32)
    ports["IBIAS"] = ports["IBIAS@bottom"] = (IBIAS_X, EDGE, "met2")
    ports["VDD"] = ports["VDD@right"] = (WIDTH - 0.25, vdd_rail, "met3")
    ports["VSS"] = ports["VSS@right"] = (WIDTH - 0.25, VSS_RAIL, "met3")
    return ports


def main():
    layout = Layout("bias")
    ports = draw(layout)
    for net in ("VDD", "VSS", "IBIAS", "VBP", "VBPC", "VBN"):
        x, y, layer = ports[net]
        label(layout, layer, x, y, net)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print("bias: wrote %s" % os.path.relpath(GDS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
