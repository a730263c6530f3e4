"""Layout devices for SKY130"""

import klayout.db as db

# GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# contacted source and drain: licon, its gate spacing on both sides
CONTACT = 0.17
SD = 0.32
GATE_BAR = 0.2
# a via and its pads, (via size, lower pad, upper pad)
VIAS = {
    ("li", "met1"): ("mcon", 0.17, 0.33, 0.33),
    ("met1", "met2"): ("via1", 0.15, 0.32, 0.32),
    ("met2", "met3"): ("via2", 0.2, 0.37, 0.5),
    ("met3", "met4"): ("via3", 0.2, 0.5, 0.5),
    ("met4", "met5"): ("via4", 0.8, 1.18, 1.6),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]


class Layout:
    """One layout with its layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*number) for name, number in LABELS.items()}
        self.pin_index = {name: self.layout.layer(*number) for name, number in PINS.items()}

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def write(self, path):
        self.layout.write(path)


def grid(value):
    """Round to the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


def contacts_along(start, stop, size, space):
    """Return centres of as many contacts as fit between start and stop."""
    count = max(1, int((stop - start - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2 + size / 2
    return [grid(first + index * (size + space)) for index in range(count)]


def wire(layout, layer, points, width, cell=None):
    """Draw a Manhattan wire through the points, with square ends of half the width."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width / 2
        layout.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, cell)


def via(layout, x, y, lower, upper, cell=None):
    """Draw a via stack from lower to upper metal, centred on (x, y), with its pads."""
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for bottom, top in zip(levels, levels[1:]):
        cut, size, pad_low, pad_high = VIAS[(bottom, top)]
        layout.square(cut, x, y, size, cell)
        layout.square(bottom, x, y, pad_low, cell)
        layout.square(top, x, y, pad_high, cell)


def label(layout, layer, x, y, text, cell=None):
    """Put a port label, text and pin, on metal at (x, y)."""
    target = cell or layout.top
    target.shapes(layout.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    target.shapes(layout.pin_index[layer]).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


def contact_column(layout, x, bottom, top, cell=None):
    """Draw licons on diffusion between bottom and top, covered by li, mcon and met1 strips."""
    for y in contacts_along(bottom + 0.06, top - 0.06, CONTACT, 0.17):
        layout.square("licon", x, y, CONTACT, cell)
    low, high = bottom + 0.06 - 0.08, top - 0.06 + 0.08
    if high - low < 0.36:
        middle = (low + high) / 2
        low, high = middle - 0.18, middle + 0.18
    layout.box("li", x - 0.085, low, x + 0.085, high, cell)
    for y in contacts_along(low + 0.03, high - 0.03, 0.17, 0.19):
        layout.square("mcon", x, y, 0.17, cell)
    metal_low, metal_high = min(low, (low + high) / 2 - 0.2), max(high, (low + high) / 2 + 0.2)
    layout.box("met1", x - 0.145, metal_low, x + 0.145, metal_high, cell)


class Row:
    """A diffusion strip of gates, drawn from its lower left corner, each gate contacted on its own.

    sides gives, gate by gate from the left, "below" or "above" for the gate's contact pad, or
    None for a gate left bare (joined by the caller). Gates next to each other must take
    opposite sides when their pitch is under 0.6 um, so that the pads keep poly spacing.
    """

    def __init__(self, layout, x, y, kind, w, l, sides, cell=None):
        self.layout, self.cell = layout, cell
        self.kind, self.w, self.l = kind, w, l
        self.x, self.y = x, y
        count = len(sides)
        self.width = SD + count * (l + SD)
        self.columns = [grid(x + SD / 2 + index * (l + SD)) for index in range(count + 1)]
        self.gates = [grid(x + SD + index * (l + SD)) for index in range(count)]
        self.pads = []
        top = y + w
        self.top = top

        layout.box("diff", x, y, x + self.width, top, cell)
        for column in self.columns:
            contact_column(layout, column, y, top, cell)
        for left, side in zip(self.gates, sides):
            layout.box("poly", left, y - 0.13, left + l, top + 0.13, cell)
            if side is None:
                self.pads.append(None)
                continue
            centre = grid(left + l / 2)
            if side == "below":
                pad_top = y - GATE_BAR
                layout.box("poly", left, pad_top, left + l, y, cell)
                middle = grid(pad_top - 0.165)
            else:
                pad_bottom = top + GATE_BAR
                layout.box("poly", left, top, left + l, pad_bottom, cell)
                middle = grid(pad_bottom + 0.165)
            gate_pad(layout, centre, middle, cell)
            self.pads.append((centre, middle))

        implant = "psdm" if kind.startswith("pfet") else "nsdm"
        layout.box(implant, x - 0.125, y - 0.125, x + self.width + 0.125, top + 0.125, cell)
        if kind.endswith("lvt"):
            layout.box("lvtn", x - 0.18, y - 0.18, x + self.width + 0.18, top + 0.18, cell)


def gate_pad(layout, x, y, cell=None):
    """Draw a poly contact pad centred on (x, y), up to a met1 pad."""
    layout.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165, cell)
    layout.square("licon", x, y, CONTACT, cell)
    layout.square("npc", x, y, 0.37, cell)
    layout.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165, cell)
    layout.square("mcon", x, y, 0.17, cell)
    layout.square("met1", x, y, 0.33, cell)


def resistor(layout, x, y, w, l, cell=None):
    """Draw a vertical generic poly resistor, body w by l from its lower left corner, under the
    resistor marker, with a contacted head at each end; return the heads' centres, lower first."""
    head = 0.5
    layout.box("poly", x, y - head, x + w, y + l + head, cell)
    layout.box("polyres", x, y, x + w, y + l, cell)
    centre = grid(x + w / 2)
    heads = [(centre, grid(y - head / 2)), (centre, grid(y + l + head / 2))]
    for point in heads:
        gate_pad(layout, *point, cell)
    return heads


class Mos(Row):
    """A MOS of one or more fingers, drawn from its lower left diffusion corner.

    Columns alternate source and drain from the left, and every gate joins a poly bar below
    (gate="below") or above the diffusion, contacted in the middle of the bar.
    """

    def __init__(self, layout, x, y, kind, w, l, fingers=1, gate="below", cell=None):
        finger_w = w / fingers
        super().__init__(layout, x, y, kind, finger_w, l, [None] * fingers, cell)
        self.w, self.fingers, self.finger_w = w, fingers, finger_w
        self.sources = self.columns[0::2]
        self.drains = self.columns[1::2]
        top = y + finger_w

        # gate bar, contacted in its middle
        if gate == "below":
            bar_bottom, bar_top = y - GATE_BAR - 0.33, y - GATE_BAR
            for left in self.gates:
                layout.box("poly", left, bar_top, left + l, y, cell)
        else:
            bar_bottom, bar_top = top + GATE_BAR, top + GATE_BAR + 0.33
            for left in self.gates:
                layout.box("poly", left, top, left + l, bar_bottom, cell)
        middle = grid((self.gates[0] + self.gates[-1] + l) / 2)
        layout.box("poly", min(self.gates[0], middle - 0.165), bar_bottom, max(self.gates[-1] + l, middle + 0.165), bar_top, cell)
        self.gate = (middle, grid((bar_bottom + bar_top) / 2))
        gate_pad(layout, self.gate[0], self.gate[1], cell)
        self.bottom = min(bar_bottom, y)
        self.top = max(bar_top, top)


def tap(layout, x, y, length, kind, vertical=False, cell=None):
    """Draw a well or substrate tap strip from (x, y): kind "ntap" in nwell to VDD, "ptap" to VSS."""
    width = 0.34
    if vertical:
        left, bottom, right, top = x, y, x + width, y + length
    else:
        left, bottom, right, top = x, y, x + length, y + width
    layout.box("tap", left, bottom, right, top, cell)
    implant = "nsdm" if kind == "ntap" else "psdm"
    layout.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125, cell)
    if vertical:
        centre = (left + right) / 2
        for y_contact in contacts_along(bottom + 0.12, top - 0.12, CONTACT, 0.17):
            layout.square("licon", centre, y_contact, CONTACT, cell)
        layout.box("li", centre - 0.085, bottom, centre + 0.085, top, cell)
        for y_contact in contacts_along(bottom, top, 0.17, 0.19):
            layout.square("mcon", centre, y_contact, 0.17, cell)
        layout.box("met1", centre - 0.145, bottom - 0.03, centre + 0.145, top + 0.03, cell)
    else:
        centre = (bottom + top) / 2
        for x_contact in contacts_along(left + 0.12, right - 0.12, CONTACT, 0.17):
            layout.square("licon", x_contact, centre, CONTACT, cell)
        layout.box("li", left, centre - 0.085, right, centre + 0.085, cell)
        for x_contact in contacts_along(left, right, 0.17, 0.19):
            layout.square("mcon", x_contact, centre, 0.17, cell)
        layout.box("met1", left - 0.03, centre - 0.145, right + 0.03, centre + 0.145, cell)
    return (left, bottom, right, top)


def mim(layout, x, y, side, contact=None, cell=None):
    """Draw a square cap_mim_m3_1 from its lower left capm corner, with a 3 x 3 via3 top contact
    centred at contact (default the plate's centre); return the contact's centre."""
    layout.box("capm", x, y, x + side, y + side, cell)
    layout.box("met3", x - 0.64, y - 0.64, x + side + 0.64, y + side + 0.64, cell)
    centre = contact or (grid(x + side / 2), grid(y + side / 2))
    for dx in (-0.5, 0.0, 0.5):
        for dy in (-0.5, 0.0, 0.5):
            layout.square("via3", centre[0] + dx, centre[1] + dy, 0.2, cell)
    layout.box("met4", centre[0] - 0.8, centre[1] - 0.8, centre[0] + 0.8, centre[1] + 0.8, cell)
    return centre
