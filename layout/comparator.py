"""Comparator layout"""

from devices import Mos, Row, gate_pad, grid, tap, via, wire

WIDTH = 21.8
HEIGHT = 21.05
TRACK = 0.32
EDGE = 0.16


def side_gate(layout, left, length, low, high, pad_x, pad_y):
    """Run a gate's poly from low to high and contact it beside the gate at (pad_x, pad_y)."""
    layout.box("poly", left, low, left + length, high)
    layout.box("poly", min(left, pad_x), pad_y - 0.165, max(left + length, pad_x), pad_y + 0.165)
    gate_pad(layout, pad_x, pad_y)


def draw(layout, x, y):
    right, top = x + WIDTH, y + HEIGHT

    def path(layer, points, width=TRACK):
        wire(layout, layer, [(grid(px), grid(py)) for px, py in points], width)

    def strap(column, low, high):
        layout.box("met1", column - 0.145, low, column + 0.145, high)

    def hops(points, upper="met2"):
        for px, py in points:
            via(layout, px, py, "met1", upper)

    # draw rails, wells and taps
    # Tap lengths are picked so that the end contacts keep their li and tap enclosures.
    vss_y, vdd_y = y + 0.75, y + 20.275
    layout.box("met1", x + 0.5, y + 0.5, right - 0.5, y + 1.0)
    layout.box("met1", x + 0.5, y + 20.0, right - 0.5, y + 20.55)
    tap(layout, x + 0.6, y + 0.58, WIDTH - 1.2, "ptap")
    tap(layout, x + 1.2, y + 20.1, WIDTH - 1.8, "ntap")
    supply_x = right - 0.845
    strap(supply_x, y + 5.625, y + 20.1)
    layout.box("nwell", x + 1.02, y + 10.6, right - 0.42, y + 20.62)
    layout.box("nwell", x + 11.14, y + 3.7, right - 0.42, y + 10.6)

    # draw the input pair, XM1 outside and XM2 inside
    pair = Row(layout, x + 1.2, y + 11.2, "pfet_01v8_lvt", 8, 1,  # fingers of 8/1, a shorted dummy at each end
               ["above"] + ["below"] * 2 + ["above"] * 4 + ["below"] * 2 + ["above"])
    s_track, a_track, x_track = y + 17.9, y + 15.2, y + 12.4
    for track, columns in ((s_track, (0, 1, 3, 5, 7, 9, 10)), (a_track, (2, 8)), (x_track, (4, 6))):
        hops([(pair.columns[c], track) for c in columns])
        path("met2", [(pair.columns[columns[0]], track), (pair.columns[columns[-1]], track)])

    # tie each dummy's gate to the tail
    for gate, column in ((0, 0), (9, 10)):
        pad_x, pad_y = pair.pads[gate]
        path("met1", [(pair.columns[column], pair.top), (pair.columns[column], pad_y), (pad_x, pad_y)], 0.29)

    # run INM to the left edge
    inm_y = pair.pads[1][1]
    path("met1", [(x + 0.32, inm_y), (pair.pads[8][0], inm_y)], 0.33)
    hops([(x + EDGE, inm_y)])

    # lift INP to met4 and out on its own
    # The stack drops over gate g4 to keep its met3 1.5 um inside the part.
    bar_y, inp_x, inp_y = pair.pads[3][1], pair.pads[4][0], y + 19.0
    path("met1", [(pair.pads[3][0], bar_y), (pair.pads[6][0], bar_y)], 0.33)
    path("met1", [(inp_x, bar_y), (inp_x, inp_y)])
    hops([(inp_x, inp_y)], "met4")
    path("met4", [(x + 0.25, inp_y), (inp_x, inp_y)], 0.5)

    # draw the tail source
    tail = Mos(layout, x + 15.6, y + 14.2, "pfet_01v8_lvt", 10, 2, fingers=2)
    for column in tail.sources:
        strap(column, tail.top, y + 20.1)
    hops([(tail.drains[0], s_track)])
    path("met2", [(pair.columns[10], s_track), (tail.drains[0], s_track)])
    hops([tail.gate, (right - EDGE, tail.gate[1])])
    path("met2", [tail.gate, (right - EDGE, tail.gate[1])])

    # draw the diode loads XM3/XM4 over the mirrors XM7/XM5, sharing their gate pads
    loads = Row(layout, x + 1.2, y + 6.13, "nfet_01v8_lvt", 4, 2, ["below"] * 4)  # ABBA, two 4/2 fingers each
    mirrors = Row(layout, x + 1.2, y + 1.4, "nfet_01v8_lvt", 4, 2, [None] * 4)
    for left in mirrors.gates:
        layout.box("poly", left, mirrors.top, left + 2, loads.y)
    layout.box("lvtn", x + 1.02, y + 1.22, x + 10.98, y + 10.31)

    # join the diodes and the sources
    pad_y = loads.pads[0][1]
    for column, gate in ((0, 0), (2, 1), (2, 2), (4, 3)):
        cx = loads.columns[column]
        path("met1", [(cx, loads.y), (cx, pad_y), (loads.pads[gate][0], pad_y)], 0.29)
    for column in (1, 3):
        strap(mirrors.columns[column], vss_y, loads.y)

    # bring the pair's drains down to the loads
    landing_y = y + 9.7
    hops([(loads.columns[2], landing_y), (loads.columns[4], landing_y)])
    path("met2", [(pair.columns[4], x_track), (pair.columns[4], landing_y), (loads.columns[2], landing_y)])
    path("met2", [(pair.columns[8], a_track), (pair.columns[8], landing_y), (loads.columns[4], landing_y)])
    hops([(loads.columns[0], y + 6.6), (loads.columns[4], y + 6.6)])
    path("met2", [(loads.columns[0], y + 6.6), (loads.columns[4], y + 6.6)])

    # draw the PMOS mirror XM6/XM8 under one gate bar, B outside and Y in the middle
    pmos = Mos(layout, x + 15.0, y + 7.0, "pfet_01v8", 8, 1, fingers=4, gate="above")
    tap(layout, x + 15.0, y + 9.73, 5.6, "ntap")
    path("met1", [(x + 15.0, y + 9.9), (supply_x, y + 9.9)], 0.29)
    for column in pmos.columns[1::2]:
        strap(column, pmos.y + pmos.finger_w, y + 9.9)

    # draw the output stage and logic, drains on the left, gate pads beside them in the gap
    gap_y = y + 3.6
    stages = []
    for left in (11.5, 12.95):
        nmos = Row(layout, x + left, y + 2.48, "nfet_01v8", 0.42, 0.15, [None])
        pfet = Row(layout, x + left, y + 4.3, "pfet_01v8", 0.84, 0.15, [None])
        side_gate(layout, pfet.gates[0], 0.15, nmos.top, pfet.y, x + left + 0.8, gap_y)
        stages.append((nmos, pfet, x + left + 0.8))
    pulldown = Mos(layout, x + 14.4, y + 1.9, "nfet_01v8", 1, 4)
    pullup = Row(layout, x + 14.4, y + 4.3, "pfet_01v8", 1, 0.5, [None])
    side_gate(layout, pullup.gates[0], 0.5, gap_y, pullup.y, x + 16.0, gap_y)
    stages.append((pulldown, pullup, None))

    # join drains, supplies and the chain Z, ZB
    for nmos, pfet, _ in stages:
        strap(nmos.columns[0], y + 2.9, pfet.y)
        strap(nmos.columns[1], vss_y, nmos.y)
        strap(pfet.columns[1], pfet.top, y + 5.77)
    for (_, _, pad_x), (nmos, _, _) in zip(stages, stages[1:]):
        path("met1", [(pad_x, gap_y), (nmos.columns[0], gap_y)], 0.29)
    tap(layout, x + 11.45, y + 5.6, 9.0, "ntap")
    path("met1", [(x + 11.45, y + 5.77), (supply_x, y + 5.77)], 0.29)

    # run VBN to the right edge
    hops([pulldown.gate, (right - EDGE, pulldown.gate[1])])
    path("met2", [pulldown.gate, (right - EDGE, pulldown.gate[1])])

    # run OUT along the VSS rail to the left edge
    out_x = stages[0][0].columns[0]
    hops([(out_x, y + 2.69), (x + EDGE, vss_y)])
    path("met2", [(out_x, y + 2.69), (out_x, vss_y), (x + EDGE, vss_y)])

    # run B from XM5 to the PMOS mirror
    b_y, turn_x = y + 8.6, x + 14.6
    hops([(mirrors.columns[2], y + 4.95), (pmos.columns[0], b_y), (pmos.columns[4], b_y), pmos.gate])
    path("met2", [(mirrors.columns[2], y + 4.95), (turn_x, y + 4.95), (turn_x, b_y), (pmos.columns[4], b_y)])
    path("met2", [(pmos.columns[2], b_y), pmos.gate])

    # run Y from XM7 to the PMOS mirror and the XM9 gate
    y_track, riser = y + 4.3, pmos.columns[2]
    strap(riser, y + 6.44, pmos.y)
    hops([(mirrors.columns[0], y_track), (mirrors.columns[4], y_track), (riser, y + 6.6), (x + 16.0, gap_y)])
    path("met2", [(mirrors.columns[0], y_track), (riser, y_track), (riser, y + 6.6)])
    path("met2", [(x + 16.0, y_track), (x + 16.0, gap_y)])

    ports = {
        "VDD": (right - 1.0, vdd_y, "met1"),
        "VSS": (right - 1.0, vss_y, "met1"),
        "VBP": (right - EDGE, tail.gate[1], "met2"),
        "VBN": (right - EDGE, pulldown.gate[1], "met2"),
        "INP": (x + 0.25, inp_y, "met4"),
        "INM": (x + EDGE, inm_y, "met2"),
        "OUT": (x + EDGE, vss_y, "met2"),
    }
    ports = {name: (round(grid(px), 3), round(grid(py), 3), layer) for name, (px, py, layer) in ports.items()}
    return {"box": (x, y, right, top), "ports": ports}
