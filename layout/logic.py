"""Logic rows of both stages"""

from dataclasses import dataclass, field

from devices import contacts_along, gate_pad, grid, tap, via, wire

# A drop passes 0.14 um from the gate pad beside it, so columns and gates keep 0.375 um apart.
SLOT = 0.375
GAP = 0.55  # last column of a cell to the first of the next
PITCH = 0.46  # channel tracks
CLEARANCE = 0.83  # channel-side diffusion edge to the nearest track, past the gate pads
TAP_GAP = 0.3
DROP = 0.14
STRAP = 0.23
RAIL = 0.48
EDGE = 0.5
FIRST = 1.8  # first column, right of the crossing nets
MARGIN = 1.35  # last column to the right edge, around the VSS strap
RAILS = ("VDD", "VSS")

# Cells from left to right: P nets, N nets, P width, N width and the P strip's shift in slots.
# Nets alternate column, gate, column; None leaves a series node without contacts.
LOWER = [
    (["CLN", "CLEAR", "VDD", "CLN", "CLI"], ["CLN", "CLEAR", "VSS", "CLN", "CLI"], 0.84, 0.42, 0),  # XMC1, XMC2
    (["VDD", "CLI", None, "CMP", None, "COMP2", "RST"], ["RST", "CLI", "VSS", "CMP", "RST", "COMP2", "VSS"], 2.52, 0.42, 0),  # XMR
    (["VDD", "RST", None, "QB", "CQ"], ["CQ", "RST", "VSS", "QB", "CQ"], 1.68, 0.42, 0),  # XMQ1, XMQ2
    (["VDD", "CLI", None, "CQ", "QB"], ["QB", "CLI", "VSS", "CQ", "QB"], 1.68, 0.42, 0),  # XMQ3, XMQ4
    (["CLRIB", "CQ", "VDD", "RANGE", "RGN"], ["CLRIB", "CQ", "VSS", "RANGE", "RGN"], 0.84, 0.42, 0),  # XMK1, XMG1
    (["CLRI", "CLRIB", "VDD", "CLRIB", "CLRI"], ["CLRI", "CLRIB", "VSS", "CLRIB", "CLRI"], 1.68, 0.84, 0),  # XMK2, two fingers
    (["RGN", "CLRIB", "RL1", "CLRI", "RSELB"], ["RGN", "CLRI", "RL1", "CLRIB", "RSELB"], 0.42, 0.42, 2),  # XMG2, XMG5
    (["RSELB", "RSEL", "VDD", "RL1", "RSEL"], ["RSELB", "RSEL", "VSS", "RL1", "RSEL"], 0.84, 0.42, 0),  # XMG4, XMG3
    (["VREFH", "RSELB", "VREF", "RSEL", "VREFL"], ["VREFH", "RSEL", "VREF", "RSELB", "VREFL"], 1.0, 1.0, 2),  # XMX
]
UPPER = [
    (["STEER", "STN", "VDD"], ["STEER", "STN", "VSS"], 1.68, 0.84, 0),  # XMT3
    (["STN", "SPI", "VDD", "DONE", "STN"], ["STN", "SPI", None, "DONE", "VSS"], 0.84, 0.84, 0),  # XMT1, XMT2
    (["SPN", "SPAD", "VDD", "SPI", "SD1"], ["SPN", "SPAD", "VSS", "SPI", "SD1"], 0.84, 0.42, 0),  # XMB1, XMD1
    (["VDD", "SPN", "SPI"], ["VSS", "SPN", "SPI"], 1.68, 0.84, 0),  # XMB2
    (["SPD", "SD1", "VDD", "CMP", "CMPN"], ["SPD", "SD1", "VSS", "CMP", "CMPN"], 0.84, 0.42, 0),  # XMD2, XMCI1
    (["VDD", "SPI", None, "SPD", "LO"], ["LO", "SPI", "VSS", "SPD", "LO"], 1.68, 0.42, 0),  # XMO
    (["SETN", "CMP", "VDD", "LO", "SETN", "CLRIB", "VDD"], ["SETN", "CMP", None, "LO", None, "CLRIB", "VSS"], 0.84, 1.26, 0),  # XMA
    (["RSTN", "CMPN", "VDD", "LO", "RSTN"], ["RSTN", "CMPN", None, "LO", "VSS"], 0.84, 0.84, 0),  # XMB3, XMB4
    (["DQ", "SETN", "VDD", "DQB", "DQ"], ["DQ", "SETN", None, "DQB", "VSS"], 0.84, 0.84, 0),  # XML1, XML2
    (["DQB", "RSTN", "VDD", "DQ", "DQB", "CLRIB", "VDD"], ["DQB", "RSTN", None, "DQ", None, "CLRIB", "VSS"], 0.84, 1.26, 0),  # XML3 to XML5
    (["DONEB", "DQ", "VDD", "DONEB", "DONE"], ["DONEB", "DQ", "VSS", "DONEB", "DONE"], 0.84, 0.42, 0),  # XMN1, XMN2
    (["P1N", "SPI", "VDD", "DONEB", "P1N"], ["P1N", "SPI", None, "DONEB", "VSS"], 0.84, 0.84, 0),  # XMS1, XMS2
    (["VDD", "P1N", "PULSE1"], ["VSS", "P1N", "PULSE1"], 1.68, 0.84, 0),  # XMS3
    (["UN", "SPI", "VDD", "DONE", "UN"], ["UN", "SPI", None, "DONE", "VSS"], 0.84, 0.84, 0),  # XMU1, XMU2
]

# Channel tracks, counted from the bottom. VREF runs between the quiet VREFH and VREFL, and
# nothing else uses their tracks beside it.
LOWER_TRACKS = {
    "CLEAR": 0, "CLI": 0, "VREFL": 0, "COMP2": 1, "CQ": 1, "VREF": 1, "RANGE": 2, "VREFH": 2,
    "CLRI": 3, "RSEL": 3, "CMP": 4, "QB": 4, "RSELB": 4, "CLRIB": 5, "CLN": 6, "RST": 6, "RL1": 6, "RGN": 7,
}
UPPER_TRACKS = {
    "STEER": 0, "SPI": 0, "DONE": 1, "SPAD": 2, "SD1": 2, "CMPN": 2, "DQ": 2, "P1N": 2, "UN": 2,
    "CMP": 3, "CLRIB": 4, "STN": 5, "SPN": 5, "SPD": 5, "SETN": 5, "DQB": 5, "DONEB": 5, "PULSE1": 5,
    "LO": 6, "RSTN": 7,
}

# Ports on the channels' edges; VREFH and VREFL leave from the mux's N columns to the bottom edge
LEFT = {"CLEAR": "lower", "RANGE": "lower", "COMP2": "lower", "CLRI": "lower", "SPAD": "upper", "STEER": "upper", "DONE": "upper"}
RIGHT = {"VREF": "lower", "CMP": "upper", "CLRIB": "upper", "PULSE1": "upper", "UN": "upper"}
# Crossing nets join their two tracks at the left end
CROSSING = {"CMP": 0.75, "CLRIB": 1.25}


@dataclass(frozen=True)
class Plan:
    """The tables of one logic part.

    left and right name the unit, "lower" or "upper", whose channel a port leaves at that edge.
    crossing gives the column, from the part's left edge, where a net's two tracks are joined.
    bottom lists nets that leave from a lower N column to the bottom edge, and ties lists gate nets
    whose P gates are strapped to VDD. frame, from frame(), sets the rows' heights and width,
    from the plan's own cells when None, and width fixes the part's width with both rows against
    its right edge.
    """

    lower: list
    upper: list
    lower_tracks: dict
    upper_tracks: dict
    left: dict
    right: dict
    crossing: dict = field(default_factory=dict)
    bottom: tuple = ()
    ties: tuple = ()
    frame: tuple = None
    width: float = None


STAGE1 = Plan(LOWER, UPPER, LOWER_TRACKS, UPPER_TRACKS, LEFT, RIGHT, CROSSING, bottom=("VREFH", "VREFL"))


def frame(plan):
    """Return the widest P and N devices and the highest track of each unit, lower unit first."""
    return (max(cell[2] for cell in plan.lower), max(cell[3] for cell in plan.lower), max(plan.lower_tracks.values()),
            max(cell[2] for cell in plan.upper), max(cell[3] for cell in plan.upper), max(plan.upper_tracks.values()))


def place(cells, x):
    """Return the strips of a row of cells from its first column at x, as (P row, x, width, nets)."""
    strips = []
    for p_nets, n_nets, p_width, n_width, shift in cells:
        strips.append((True, grid(x + shift * SLOT), p_width, p_nets))
        strips.append((False, x, n_width, n_nets))
        x = grid(x + (max(shift + len(p_nets), len(n_nets)) - 1) * SLOT + GAP)
    return strips


def last(strips):
    return max(x + (len(nets) - 1) * SLOT for _, x, _, nets in strips)


def rows(plan=STAGE1):
    """Return both units' strips and the part's width, with the lower unit against the right edge,
    and the upper unit too when the plan fixes the width."""
    if plan.width is None:
        upper = place(plan.upper, FIRST)
        width = grid(last(upper) + MARGIN)
    else:
        width = plan.width
        upper = place(plan.upper, grid(width - MARGIN - last(place(plan.upper, 0))))
    lower = place(plan.lower, grid(width - MARGIN - last(place(plan.lower, 0))))
    return lower, upper, width


def strip(layout, x, edge, side, width, nets):
    """Draw a strip of gates from its first column at x, with its channel-side edge at edge and the
    channel on side (+1 above, -1 below); return its terminals as (net, x, y)."""
    far = grid(edge - side * width)
    bottom, top = min(edge, far), max(edge, far)
    centres = [grid(x + index * SLOT) for index in range(len(nets))]
    layout.box("diff", centres[0] - 0.125, bottom, centres[-1] + 0.125, top)
    pad = grid(edge + side * 0.365)
    found = []
    for index, (centre, net) in enumerate(zip(centres, nets)):
        if index % 2:
            end = far - side * 0.13
            layout.box("poly", centre - 0.075, min(end, pad), centre + 0.075, max(end, pad))
            gate_pad(layout, centre, pad)
            found.append((net, centre, pad))
        elif net:
            for y in contacts_along(bottom + 0.06, top - 0.06, 0.17, 0.17):
                layout.square("licon", centre, y, 0.17)
            layout.box("li", centre - 0.085, bottom - 0.02, centre + 0.085, top + 0.02)
            mcons = contacts_along(bottom, top, 0.17, 0.19)
            for y in mcons:
                layout.square("mcon", centre, y, 0.17)
            layout.box("met1", centre - 0.115, mcons[0] - 0.145, centre + 0.115, mcons[-1] + 0.145)
            found.append((net, centre, grid((bottom + top) / 2)))
    return found


def tap_length(length):
    """Shorten a tap strip to leave its end contacts 0.21 um inside, as the tap contact rules need."""
    return grid(0.34 * int((length - 0.25) / 0.34) + 0.25)


def channel(layout, found, table, bottom, extra):
    """Draw drops from the terminals found and one met2 track a net through its points; return the
    tracks' heights."""
    heights = {net: grid(bottom + index * PITCH) for net, index in table.items()}
    points = {net: set(xs) for net, xs in extra.items()}
    for net, column, y in found:
        wire(layout, "met1", [(column, y), (column, heights[net])], DROP)
        points.setdefault(net, set()).add(column)
    for net, xs in points.items():
        height = heights[net]
        wire(layout, "met2", [(min(xs), height), (max(xs), height)], DROP)
        for column in xs:
            via(layout, column, height, "met1", "met2")
    return heights


def draw(layout, x, y, plan=STAGE1):
    """Draw the logic of a plan from its lower left corner at (x, y); return its box and ports."""
    lower, upper, width = rows(plan)
    right = grid(x + width)
    lower_p_width, lower_n_width, lower_count, upper_p_width, upper_n_width, upper_count = plan.frame or frame(plan)

    # heights from the bottom: rails, channel-side diffusion edges and first tracks
    vss_low = grid(y + EDGE + RAIL / 2)
    lower_n = grid(vss_low + 0.17 + TAP_GAP + lower_n_width)
    lower_tracks = grid(lower_n + CLEARANCE)
    lower_p = grid(lower_tracks + lower_count * PITCH + CLEARANCE)
    vdd = grid(lower_p + lower_p_width + TAP_GAP + 0.17)
    upper_p = grid(vdd + 0.17 + TAP_GAP + upper_p_width)
    upper_tracks = grid(upper_p + CLEARANCE)
    upper_n = grid(upper_tracks + upper_count * PITCH + CLEARANCE)
    vss_high = grid(upper_n + upper_n_width + TAP_GAP + 0.17)
    top = grid(vss_high + RAIL / 2 + EDGE)

    # units: name, strips, P and N channel-side edges, P row's channel side, VSS rail, tracks
    units = [
        ("lower", lower, lower_p, lower_n, -1, vss_low, plan.lower_tracks, lower_tracks),
        ("upper", upper, upper_p, upper_n, 1, vss_high, plan.upper_tracks, upper_tracks),
    ]
    ports, heights, terminals, p_ends = {}, [], [], []
    for unit, strips, p_edge, n_edge, side, vss, table, bottom in units:
        for p_row, edge, row_side, rail in ((True, p_edge, side, vdd), (False, n_edge, -side, vss)):
            row = [(grid(x + left), w, nets) for is_p, left, w, nets in strips if is_p == p_row]
            ends = [(left, left + (len(nets) - 1) * SLOT) for left, w, nets in row]
            if p_row:
                p_ends += ends

            # devices, sources and tied gates strapped to the rail
            found = []
            for left, w, nets in row:
                found += strip(layout, left, edge, row_side, w, nets)
            for net, column, height in found:
                if net in RAILS or (p_row and net in plan.ties):
                    wire(layout, "met1", [(column, height), (column, rail)], STRAP)
            terminals.append([terminal for terminal in found if terminal[0] not in RAILS])

            # implant, abutting the tap's own
            low, high = sorted((edge + row_side * 0.125, rail + row_side * 0.295))
            layout.box("psdm" if p_row else "nsdm", ends[0][0] - 0.25, low, ends[-1][1] + 0.25, high)

        # channel, with its port pads and the crossing nets' ends
        edges = {net: grid(x + 0.16) for net, home in plan.left.items() if home == unit}
        edges.update({net: grid(right - 0.16) for net, home in plan.right.items() if home == unit})
        extra = {net: {column} for net, column in edges.items()}
        for net, column in plan.crossing.items():
            extra.setdefault(net, set()).add(grid(x + column))
        heights.append(channel(layout, terminals[-2] + terminals[-1], table, bottom, extra))
        ports.update({net: (column, heights[-1][net], "met2") for net, column in edges.items()})

    # crossing nets
    for net, column in plan.crossing.items():
        wire(layout, "met1", [(x + column, heights[0][net]), (x + column, heights[1][net])], 0.2)

    # VSS rails, joined at the right end
    for centre in (vss_low, vss_high):
        tap(layout, x + EDGE + 0.1, centre - 0.17, tap_length(width - 2 * EDGE - 0.2), "ptap")
        layout.box("met1", x + EDGE, centre - RAIL / 2, right - EDGE, centre + RAIL / 2)
    wire(layout, "met1", [(right - 0.75, vss_low), (right - 0.75, vss_high)], 0.3)

    # VDD rail on met2 across the crossing nets, and the well
    first = min(left for _, left, _, _ in lower + upper)
    vdd_left = x + first - 0.2
    vdd_right = vdd_left + tap_length(width - first - MARGIN + 0.45)
    tap(layout, vdd_left, vdd - 0.17, vdd_right - vdd_left, "ntap")
    layout.box("met1", vdd_left, vdd - RAIL / 2, vdd_right, vdd + RAIL / 2)
    layout.box("met2", x + EDGE, vdd - RAIL / 2, right - EDGE, vdd + RAIL / 2)
    for column in contacts_along(vdd_left, vdd_right, 0.32, 1.2):
        via(layout, column, vdd, "met1", "met2")
    left_well = min([start for start, _ in p_ends] + [vdd_left]) - 0.31
    right_well = max([end for _, end in p_ends] + [vdd_right]) + 0.31
    layout.box("nwell", left_well, lower_p - 0.18, right_well, upper_p + 0.18)

    # bottom-edge nets from their first lower N column down to the edge
    for net, column, height in terminals[1]:
        if net in plan.bottom and net not in ports and height < lower_n:
            via(layout, column, height, "met1", "met2")
            wire(layout, "met2", [(column, height), (column, y + 0.16)], DROP)
            via(layout, column, y + 0.16, "met1", "met2")
            ports[net] = (column, grid(y + 0.16), "met2")

    ports["VDD"] = (grid(x + EDGE + RAIL / 2), vdd, "met2")
    ports["VSS"] = (grid(x + EDGE + RAIL / 2), vss_low, "met1")
    return {"box": (x, y, right, top), "ports": ports}
