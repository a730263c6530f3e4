"""Hold-node switches"""

from devices import Mos, Row, gate_pad, grid, tap, via, wire

WIDTH, HEIGHT = 26.5, 24.55
WIRE = 0.2
LOGIC_L = 0.15

# heights above the part's bottom edge
VSS_RAIL = 0.8
CLRIB_TRACK = 1.35
RESET = 1.8
N_TOP = 3.8
LEVELS = (4.25, 4.75, 5.25)
WELL = 4.5
P_BOTTOM = 5.7
P_WIDTH = 0.84
LOCAL_TAP = 7.25
SH_TRACK = 8.05
SWITCH = 8.4
MIRROR = 10.85

# mirror to the right of the left edge, logic to the right of node D
MIRROR_LEFT = 1.0
LOGIC_LEFT = 3.0
ISLAND_GAP = 0.6

# logic islands from the switch outwards: name, NMOS width, gates
LOGIC = [
    ("rsg", 0.42, 1),
    ("rsn", 0.42, 1),
    ("chargeb", 0.42, 1),
    ("charge", 0.42, 1),
    ("dn", 1.26, 3),
    ("rs", 0.84, 2),
]

# supply columns of each island, (NMOS to VSS, PMOS to VDD)
SUPPLIES = {
    "rsg": ([1], [1]), "rsn": ([1], [1]), "chargeb": ([1], [1]), "charge": ([1], [1]),
    "dn": ([3], [1, 3]), "rs": ([0], [1]),
}

# outputs, (island, column, PMOS column joined to it)
OUTPUTS = [("rsg", 0, None), ("rsn", 0, None), ("chargeb", 0, None), ("charge", 0, None), ("dn", 0, 2), ("rs", 2, 0)]

# gate feeds between the strips, (source island, column, target island, gate, level)
FEEDS = [
    ("rsn", 0, "rsg", 0, 0),
    ("rs", 2, "rsn", 0, 1),
    ("charge", 0, "chargeb", 0, 0),
    ("dn", 0, "charge", 0, 2),
]


def column_strap(layout, x, bottom, top):
    layout.box("met1", x - 0.145, bottom, x + 0.145, top)


def gate_bar(layout, gates, length, bottom, pad_x):
    """Join gates with a poly bar below the diffusion at bottom, contacted at pad_x; return the pad."""
    bar_top = bottom - 0.2
    pad = (grid(pad_x), grid(bar_top - 0.165))
    for left in gates:
        layout.box("poly", left, bar_top - 0.33, left + length, bottom)
    layout.box("poly", min(pad[0], gates[0]), bar_top - 0.33, max(pad[0], gates[-1] + length), bar_top)
    gate_pad(layout, *pad)
    return pad


def draw(layout, x, y):
    # place the mirror, its drain column is node D
    mirror = Mos(layout, x + MIRROR_LEFT, y + MIRROR, "pfet_01v8_lvt", 24, 12, fingers=2, gate="above")  # two 12/12 fingers share D
    center = mirror.drains[0]
    right, top = x + WIDTH, y + HEIGHT

    # draw the supply rails and taps
    tap(layout, x + 0.6, y + VSS_RAIL - 0.17, WIDTH - 1.2, "ptap")
    layout.box("met1", x + 0.5, y + VSS_RAIL - 0.25, right - 0.5, y + VSS_RAIL + 0.25)
    vdd_rail = grid(mirror.top + 0.39)
    tap(layout, x + 0.6, vdd_rail - 0.17, WIDTH - 1.2, "ntap")
    layout.box("met1", x + 0.5, vdd_rail - 0.25, right - 0.5, vdd_rail + 0.25)
    local_rail = y + LOCAL_TAP + 0.17
    tap(layout, center + LOGIC_LEFT - 0.2, y + LOCAL_TAP, 9.6, "ntap")  # length keeps 0.12 um of tap beyond the end licons
    layout.box("nwell", x + 0.4, y + WELL, right - 0.3, vdd_rail + 0.5)

    # tie the mirror sources to VDD
    for column in mirror.sources:
        column_strap(layout, column, mirror.top - 0.6, vdd_rail)
    column_strap(layout, mirror.sources[-1], local_rail, y + MIRROR + 0.2)

    # place the steering pair, SH CHARGEB D CHARGE SD
    switch = Row(layout, center - 0.83, y + SWITCH, "pfet_01v8_lvt", 1, 0.35, [None, "above"])
    charge_pad = switch.pads[1]
    chargeb_pad = (grid(switch.gates[0] + 0.175), grid(charge_pad[1] + 0.56))
    layout.box("poly", switch.gates[0], switch.top, switch.gates[0] + 0.35, chargeb_pad[1])
    gate_pad(layout, *chargeb_pad)

    # join node D on met2
    switch_middle = grid(y + SWITCH + 0.5)
    via(layout, center, switch_middle, "met1", "met2")
    via(layout, center, y + MIRROR + 0.25, "met1", "met2")
    wire(layout, "met2", [(center, switch_middle), (center, y + MIRROR + 0.25)], WIRE)

    # place the cascodes D H H D
    cascode_width = 0.32 + 0.82
    islands = [
        Row(layout, center - 0.98 - 0.3 - cascode_width, y + P_BOTTOM, "pfet_01v8_lvt", 2, 0.5, [None]),
        Row(layout, center - 0.98, y + P_BOTTOM, "pfet_01v8_lvt", 2, 0.5, [None, None]),
        Row(layout, center + 0.98 + 0.3, y + P_BOTTOM, "pfet_01v8_lvt", 2, 0.5, [None]),
    ]
    sd_columns = [islands[0].columns[1], islands[2].columns[0]]
    sh_columns = [islands[1].columns[0], islands[1].columns[2]]
    vss_columns = [islands[0].columns[0], islands[2].columns[1]]
    cascode_left, cascode_right = islands[0].x, islands[2].x + islands[2].width
    layout.box("psdm", cascode_left - 0.125, y + P_BOTTOM - 0.125, cascode_right + 0.125, y + P_BOTTOM + 2.125)
    layout.box("lvtn", cascode_left - 0.18, y + P_BOTTOM - 0.18, cascode_right + 0.18, switch.top + 0.18)

    # join the cascode gates
    gates = [left for island in islands for left in island.gates]
    bar_pad = gate_bar(layout, gates, 0.5, y + P_BOTTOM, cascode_left - 0.45)
    via(layout, *bar_pad, "met1", "met2")
    wire(layout, "met2", [bar_pad, (bar_pad[0], top - 0.16)], WIRE)

    # join SH on met1 and SD on met2
    sh_track = y + SH_TRACK
    for column in sh_columns:
        column_strap(layout, column, y + P_BOTTOM + 1.9, sh_track)
    column_strap(layout, switch.columns[0], sh_track, y + SWITCH + 0.1)
    wire(layout, "met1", [(sh_columns[0], sh_track), (sh_columns[1], sh_track)], WIRE)
    for column in sd_columns:
        via(layout, column, y + P_BOTTOM + 1.5, "met1", "met2")
        wire(layout, "met2", [(column, y + P_BOTTOM + 1.5), (column, sh_track)], WIRE)
    wire(layout, "met2", [(sd_columns[0], sh_track), (sd_columns[1], sh_track)], WIRE)
    via(layout, switch.columns[2], switch_middle, "met1", "met2")
    wire(layout, "met2", [(switch.columns[2], switch_middle), (switch.columns[2], sh_track)], WIRE)

    # tie the XMCD drains to VSS
    for column in vss_columns:
        column_strap(layout, column, y + VSS_RAIL, y + P_BOTTOM + 0.1)

    # place the reset switch below HOLD
    reset = Row(layout, center - 0.66, y + RESET, "nfet_01v8", 1, 0.18, [None, None])  # two 1 um fingers, the low-leakage bin
    for column in reset.columns[0::2]:
        column_strap(layout, column, y + VSS_RAIL, y + RESET + 0.2)

    # Contact RSG beyond the right VSS column, so that VSS stays between RSG and HOLD.
    reset_pad = gate_bar(layout, reset.gates, 0.18, y + RESET, reset.x + reset.width + 0.45)

    # bring HOLD to the left edge
    column_strap(layout, center, y + RESET + 0.9, y + P_BOTTOM + 0.1)
    hold = (center, grid(y + RESET + 1.0))
    via(layout, *hold, "met1", "met4")
    wire(layout, "met4", [(x + 0.25, hold[1]), hold], 0.5)

    # place the logic islands
    units = {}
    left = center + LOGIC_LEFT
    for name, n_width, count in LOGIC:
        n_row = Row(layout, left, y + N_TOP - n_width, "nfet_01v8", n_width, LOGIC_L, [None] * count)
        p_row = Row(layout, left, y + P_BOTTOM, "pfet_01v8", P_WIDTH, LOGIC_L, [None] * count)
        for gate in n_row.gates:
            layout.box("poly", gate, y + N_TOP, gate + LOGIC_L, y + P_BOTTOM)
        units[name] = (n_row, p_row)
        left = grid(left + n_row.width + ISLAND_GAP)

    # merge the logic implants
    first, last = units["rsg"][0], units["rs"][0]
    layout.box("nsdm", first.x - 0.125, units["dn"][0].y - 0.125, last.x + last.width + 0.125, y + N_TOP + 0.125)
    layout.box("psdm", cascode_right, y + P_BOTTOM - 0.125, last.x + last.width + 0.125, y + P_BOTTOM + P_WIDTH + 0.125)

    # Widen the met1 of the NAND3's 1.26 um NMOS columns, because contact_column leaves only
    # 0.025 um beyond the end mcons at that width.
    for column in units["dn"][0].columns:
        column_strap(layout, column, units["dn"][0].y - 0.06, y + N_TOP + 0.06)
    p_middle = y + P_BOTTOM + P_WIDTH / 2
    p_top = y + P_BOTTOM + P_WIDTH

    def n_middle(name):
        return grid(y + N_TOP - units[name][0].w / 2)

    def gate_x(name, index):
        return grid(units[name][0].gates[index] + LOGIC_L / 2)

    def column_x(name, index):
        return units[name][0].columns[index]

    # tie the logic supplies
    for name, (n_columns, p_columns) in SUPPLIES.items():
        n_row, p_row = units[name]
        for index in n_columns:
            column_strap(layout, n_row.columns[index], y + VSS_RAIL, n_row.y + 0.1)
        for index in p_columns:
            column_strap(layout, p_row.columns[index], p_top - 0.1, local_rail)

    # join the outputs on met2
    for name, index, joined in OUTPUTS:
        column = column_x(name, index)
        via(layout, column, n_middle(name), "met1", "met2")
        via(layout, column, p_middle, "met1", "met2")
        wire(layout, "met2", [(column, n_middle(name)), (column, p_middle)], WIRE)
        if joined is not None:
            via(layout, column_x(name, joined), p_middle, "met1", "met2")
            wire(layout, "met2", [(column, p_middle), (column_x(name, joined), p_middle)], WIRE)

    # feed the gates on met1
    for source, index, target, gate, level in FEEDS:
        height = y + LEVELS[level]
        via(layout, column_x(source, index), height, "met1", "met2")
        gate_pad(layout, gate_x(target, gate), height)
        wire(layout, "met1", [(column_x(source, index), height), (gate_x(target, gate), height)], WIRE)

    # route RSG to the reset switch
    rsg = column_x("rsg", 0)
    via(layout, *reset_pad, "met1", "met2")
    wire(layout, "met2", [(rsg, n_middle("rsg")), (rsg, reset_pad[1]), reset_pad], WIRE)

    # route CHARGE and CHARGEB up
    for name, target in (("charge", charge_pad), ("chargeb", chargeb_pad)):
        column = column_x(name, 0)
        via(layout, column, target[1], "met1", "met2")
        wire(layout, "met2", [(column, p_middle), (column, target[1])], WIRE)
        wire(layout, "met1", [(column, target[1]), target], WIRE)

    # tie the third input high
    tied = (gate_x("dn", 2), grid(p_top + 0.365))
    layout.box("poly", tied[0] - LOGIC_L / 2, p_top, tied[0] + LOGIC_L / 2, tied[1])
    gate_pad(layout, *tied)
    wire(layout, "met1", [tied, (tied[0], local_rail)], WIRE)

    # bring PULSE1 and UN in
    ports = {}
    for net, name, gate in (("PULSE1", "dn", 0), ("UN", "rs", 1)):
        pad = (gate_x(name, gate), grid(units[name][0].y - 0.365))
        layout.box("poly", pad[0] - LOGIC_L / 2, pad[1], pad[0] + LOGIC_L / 2, units[name][0].y)
        gate_pad(layout, *pad)
        via(layout, *pad, "met1", "met2")
        wire(layout, "met2", [pad, (pad[0], y + 0.16)], WIRE)
        ports[net] = (pad[0], y + 0.16, "met2")

    # bring CLRIB to both NANDs
    clrib = [(gate_x("dn", 1), y + LEVELS[0]), (gate_x("rs", 0), y + LEVELS[0])]
    track = y + CLRIB_TRACK
    for pad in clrib:
        gate_pad(layout, *pad)
        via(layout, *pad, "met1", "met2")
        wire(layout, "met2", [pad, (pad[0], track)], WIRE)
    wire(layout, "met2", [(clrib[0][0], track), (clrib[1][0], track)], WIRE)
    clrib_x = grid((clrib[0][0] + clrib[1][0]) / 2)
    wire(layout, "met2", [(clrib_x, track), (clrib_x, y + 0.16)], WIRE)
    ports["CLRIB"] = (clrib_x, y + 0.16, "met2")

    # bring VBP to the top edge
    via(layout, *mirror.gate, "met1", "met2")
    wire(layout, "met2", [mirror.gate, (mirror.gate[0], top - 0.16)], WIRE)

    # draw the access pads
    for point in ports.values():
        layout.square("met2", point[0], point[1], 0.32)
    for net, column in (("VBP", mirror.gate[0]), ("VBPC", bar_pad[0])):
        layout.square("met2", column, top - 0.16, 0.32)
        ports[net] = (column, top - 0.16, "met2")
    layout.square("met4", x + 0.25, hold[1], 0.5)
    ports["HOLD"] = (x + 0.25, hold[1], "met4")
    ports["VDD"] = (center, vdd_rail, "met1")
    ports["VSS"] = (center, y + VSS_RAIL, "met1")
    return {"box": (x, y, right, top), "ports": ports}
