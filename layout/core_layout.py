"""Layout of the burstpixelcolumn core, drawn with klayout.db.

Run with $PYTHON_EXE: python layout/core_layout.py OUT_FOLDER
"""

import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# licon and mcon cuts
CUT = 0.17
CUT_PITCH = 0.36


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """One cell being drawn, with shorthand for boxes, cuts and labels in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        number, datatype = LABELS[layer]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror_x=False, rotate=0):
        trans = db.DCplxTrans(1, rotate, mirror_x, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def bbox(self):
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def cuts(self, layer, x1, y1, x2, y2, size=CUT, pitch=CUT_PITCH):
        """As many square cuts as fit in the box, centred in it."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)


# via stacks
# Pads are square and large enough for the minimum area of every metal they touch.

VIA_PAD = {"mcon": 0.29, "via": 0.32, "via2": 0.5, "via3": 0.5}
VIA_SIZE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3"}


def via(canvas, x, y, bottom, top):
    """A via stack centred on (x, y) from layer bottom up to layer top."""
    first, last = STACK.index(bottom), STACK.index(top)
    for lower, upper in zip(STACK[first:last], STACK[first + 1:last + 1]):
        cut = CUT_BETWEEN[(lower, upper)]
        half = VIA_SIZE[cut] / 2
        pad = VIA_PAD[cut] / 2
        canvas.box(cut, x - half, y - half, x + half, y + half)
        if lower == "li":
            canvas.box("li", x - half, y - half - 0.08, x + half, y + half + 0.08)
        else:
            canvas.box(lower, x - pad, y - pad, x + pad, y + pad)
        canvas.box(upper, x - pad, y - pad, x + pad, y + pad)


def wire(canvas, layer, points, width):
    """A Manhattan path of rectangles through the points, with square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
        canvas.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# transistors

SD = 0.29          # diffusion from a gate edge to the diffusion edge or the next gate
GATE_CUT_GAP = 0.06
ENDCAP = 0.13
BAND_GAP = 0.35    # diffusion edge to the gate strap, clear of the opposite fingers' end caps
BAND = 0.33        # strap height: a cut and 0.08 of poly on each side
IMPLANT = 0.125


class Mos:
    """Where a drawn transistor's terminals lie: sd[k] is the li strip of the k-th source or
    drain region from the left, gate_top and gate_bottom the li over each gate strap."""

    def __init__(self):
        self.sd = []
        self.gate_top = None
        self.gate_bottom = None
        self.diff = None


def mos(canvas, kind, x, y, w, l, nf=1, gates="t"):
    """A g5v0d10v5 transistor with its diffusion's lower-left corner at (x, y) and its gates
    running up. gates gives each finger's strap side, 't' or 'b', repeated to nf fingers.
    Implant is drawn, well and thick-oxide marker are the caller's."""
    gates = (gates * nf)[:nf]
    device = Mos()
    length = SD + nf * (l + SD)
    device.diff = canvas.box("diff", x, y, x + length, y + w)
    canvas.box("nsdm" if kind == "n" else "psdm",
               x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)

    # source and drain strips
    for k in range(nf + 1):
        left = x + k * (l + SD) + GATE_CUT_GAP
        canvas.cuts("licon", left, y + 0.06, left + CUT, y + w - 0.06)
        rows = max(1, int((w - 0.12 - CUT) / CUT_PITCH + 1e-6) + 1)
        span = (rows - 1) * CUT_PITCH + CUT
        bottom = y + w / 2 - span / 2
        device.sd.append(canvas.box("li", left, bottom - 0.08, left + CUT, bottom + span + 0.08))

    # gates and their straps
    top_fingers = [k for k in range(nf) if gates[k] == "t"]
    bottom_fingers = [k for k in range(nf) if gates[k] == "b"]
    for k in range(nf):
        left = x + SD + k * (l + SD)
        if gates[k] == "t":
            canvas.box("poly", left, y - ENDCAP, left + l, y + w + BAND_GAP)
        else:
            canvas.box("poly", left, y - BAND_GAP, left + l, y + w + ENDCAP)
    for fingers, side in ((top_fingers, "t"), (bottom_fingers, "b")):
        if not fingers:
            continue
        left = x + SD + fingers[0] * (l + SD)
        right = x + SD + fingers[-1] * (l + SD) + l
        if side == "t":
            low = y + w + BAND_GAP
        else:
            low = y - BAND_GAP - BAND
        canvas.box("poly", left, low, right, low + BAND)
        inner = (left + 0.1, low + 0.08, right - 0.1, low + 0.08 + CUT)
        canvas.cuts("licon", *inner)
        canvas.box("npc", inner[0] - 0.1, inner[1] - 0.1, inner[2] + 0.1, inner[3] + 0.1)
        strap = canvas.box("li", left, inner[1], right, inner[3])
        if side == "t":
            device.gate_top = strap
        else:
            device.gate_bottom = strap
    return device


def tap(canvas, kind, x1, y1, x2, y2):
    """A substrate (kind 'p') or well (kind 'n') tap with its contacts and li."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    canvas.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    return canvas.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


# passives

def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 with its capm's lower-left corner at (x, y). The bottom plate is met3 reaching
    0.2 past capm on every side, the top plate met4 0.195 inside it."""
    canvas.box("capm", x, y, x + w, y + l)
    bottom = canvas.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    canvas.cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, size=0.2, pitch=2.0)
    return bottom, top


def res_high_po(canvas, x, y, l, w=0.35):
    """res_high_po running up from (x, y), the lower-left corner of its lower head. Returns the
    li over the lower and upper heads."""
    head = 2.08
    canvas.box("poly", x, y, x + w, y + l + 2 * head)
    canvas.box("polyres", x, y + head, x + w, y + head + l)
    canvas.box("rpm", x + w / 2 - 0.635, y - 0.2, x + w / 2 + 0.635, y + l + 2 * head + 0.2)
    canvas.box("psdm", x + w / 2 - 0.635, y - 0.2, x + w / 2 + 0.635, y + l + 2 * head + 0.2)
    canvas.box("npc", x - 0.095, y - 0.095, x + w + 0.095, y + l + 2 * head + 0.095)
    middle = x + w / 2
    canvas.box("licon", middle - 0.095, y + 0.08, middle + 0.095, y + head)
    canvas.box("licon", middle - 0.095, y + head + l, middle + 0.095, y + l + 2 * head - 0.08)
    lower = canvas.box("li", x, y, x + w, y + head + 0.08)
    upper = canvas.box("li", x, y + head + l - 0.08, x + w, y + l + 2 * head)
    return lower, upper


def contact(canvas, box):
    """mcon cuts along a li box, covered by met1."""
    x1, y1, x2, y2 = box
    canvas.cuts("mcon", x1, y1, x2, y2)
    if x2 - x1 < y2 - y1:
        return canvas.box("met1", x1 - 0.03, y1, x2 + 0.03, y2)
    return canvas.box("met1", x1, y1 - 0.03, x2, y2 + 0.03)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def edge_pin(canvas, pins, name, x, y):
    canvas.label("met2", name, x, y)
    pins[name] = (x, y, "met2")


def riser(canvas, x, y_from, y_to):
    """A met1 run from an li strap at y_from up or down to a met2 bus at y_to."""
    via(canvas, x, y_from, "li", "met1")
    wire(canvas, "met1", [(x, y_from), (x, y_to)], 0.17)
    via(canvas, x, y_to, "met1", "met2")


def vss_rail(canvas, pins, tap_left, tap_right, rail_right):
    """Substrate tap along the bottom of a cell, its met1 rail and the vss pin at the left edge."""
    strip = tap(canvas, "p", tap_left, 0.5, tap_right, 0.95)
    canvas.cuts("mcon", *strip)
    canvas.box("met1", 0.0, 0.45, rail_right, 1.0)
    via(canvas, 0.5, 0.725, "met1", "met2")
    canvas.box("met2", 0.0, 0.5, 1.0, 0.95)
    edge_pin(canvas, pins, "vss", 0.1, 0.725)


def outline(canvas, width, height):
    """Thick-oxide marker and boundary over the whole cell."""
    canvas.box("hvi", 0.0, 0.0, width, height)
    canvas.box("boundary", 0.0, 0.0, width, height)


# pixel

PIXEL_PITCH = 15.0


def draw_pixel(layout):
    canvas = Canvas(layout, "pixel")
    canvas.box("boundary", 0, 0, PIXEL_PITCH, PIXEL_PITCH)
    canvas.box("hvi", 0, 0, PIXEL_PITCH, PIXEL_PITCH)

    # row lines on met1
    rows = {"rdr": 14.5, "vrst": 10.485, "sel": 0.985}
    for name, y in rows.items():
        canvas.box("met1", 0, y - 0.2, PIXEL_PITCH, y + 0.2)

    # column lines on met2
    columns = {"col": 0.6, "vdd": 13.0, "vss": 14.4}
    for name, x in columns.items():
        canvas.box("met2", x - 0.2, 0, x + 0.2, PIXEL_PITCH)

    # reset transistor
    # The follower sits below vrst and rdr runs above M1, so pd never sees rdr, sel or col metal.
    reset = mos(canvas, "n", 0.6, 11.0, 2, 10, gates="b")
    drain = reset.sd[0]
    canvas.box("li", drain[0], drain[1], drain[2], rows["rdr"])
    via(canvas, (drain[0] + drain[2]) / 2, rows["rdr"], "li", "met1")
    for x in (1.5, 3.5, 5.5, 7.5, 9.5):
        via(canvas, x, rows["vrst"], "li", "met1")

    # follower
    follower = mos(canvas, "n", 11.5, 8.8, 0.42, 0.5, gates="t")
    gate = follower.gate_top
    source, drain = follower.sd
    canvas.box("li", drain[0], 8.925, columns["vdd"], 9.095)
    via(canvas, columns["vdd"], 9.01, "li", "met2")

    # sense node
    # The vertical run keeps 0.19 clear of the reset gate strap, which ends at x 10.89.
    canvas.box("li", 10.95, 11.115, 11.25, 11.4)
    canvas.box("li", 11.08, gate[1], 11.25, 11.4)
    canvas.box("li", 11.08, gate[1], gate[2], gate[3])
    pad = (11.165, (gate[1] + gate[3]) / 2)
    via(canvas, *pad, "li", "met1")

    # select transistor
    select = mos(canvas, "n", 2.0, 1.5, 0.42, 0.5, gates="b")
    strap = select.gate_bottom
    via(canvas, (strap[0] + strap[2]) / 2, rows["sel"], "li", "met1")
    canvas.box("li", columns["col"], 1.625, select.sd[0][2], 1.795)
    via(canvas, columns["col"], 1.71, "li", "met2")

    # follower output
    via(canvas, 2.935, 1.71, "li", "met1")
    via(canvas, 11.645, 9.01, "li", "met1")
    wire(canvas, "met1", [(2.935, 1.71), (11.645, 1.71), (11.645, 9.01)], 0.3)

    # substrate tap
    tap(canvas, "p", 4.0, 2.4, 14.55, 2.85)
    via(canvas, columns["vss"], 2.625, "li", "met2")

    # port labels
    pins = {}
    for name, y in rows.items():
        pins[name] = (0.2, y, "met1")
    for name, x in columns.items():
        pins[name] = (x, 0.2, "met2")
    pins["pd"] = (*pad, "met1")
    for name, (x, y, layer) in pins.items():
        canvas.label(layer, name, x, y)
    return canvas, pins


# OTA, used as the buffer and as the out driver

OTA_WIDTH = 39.1
OTA_HEIGHT = 18.5


def draw_ota(layout):
    canvas = Canvas(layout, "ota")
    pins = {}

    # pmos unit array
    # Two rows of three source-sharing pairs of 6/3 units. The rows face each other so
    # that both use one gate strap (ibias) between them.
    rows = [[mos(canvas, "p", x, y, 6, 3, 2, side) for x in (3.0, 10.67, 18.34)]
            for y, side in ((3.3, "t"), (10.33, "b"))]
    canvas.box("li", 0.5, 9.73, 24.92, 9.9)
    # The diode unit's drain (row 1, pair 1, right) stays on li and meets the strap.
    for row, units in enumerate(rows):
        for column, unit in enumerate(units):
            for k, strip in enumerate(unit.sd):
                if (row, column, k) != (1, 1, 2):
                    contact(canvas, strip)

    # array sources to vdd
    for unit in rows[0]:
        x = middle(unit.sd[1])[0]
        canvas.box("met1", x - 0.115, 1.56, x + 0.115, unit.sd[1][3])
    for unit in rows[1]:
        x = middle(unit.sd[1])[0]
        canvas.box("met1", x - 0.115, unit.sd[1][1], x + 0.115, 17.44)

    # array drains
    for column in (0, 2):
        for k in (0, 2):
            x = middle(rows[0][column].sd[k])[0]
            canvas.box("met2", x - 0.16, 2.35, x + 0.16, 16.2)
            for y in (4.8, 7.8, 11.83, 14.83):
                via(canvas, x, y, "met1", "met2")
    tail_x = middle(rows[0][1].sd[0])[0]
    canvas.box("met2", tail_x - 0.16, 3.435, tail_x + 0.16, 16.9)
    for y in (4.8, 7.8, 11.83, 14.83):
        via(canvas, tail_x, y, "met1", "met2")
    tail_right_x = middle(rows[0][1].sd[2])[0]
    via(canvas, tail_right_x, 6.3, "met1", "met2")
    canvas.box("met2", tail_x, 6.15, tail_right_x, 6.45)
    bias_drain = rows[1][1].sd[2]
    canvas.box("li", bias_drain[0], 9.8, bias_drain[2], bias_drain[1] + 0.1)

    # vdd well taps
    bottom_tap = contact(canvas, tap(canvas, "n", 1.0, 1.55, 25.2, 2.0))
    contact(canvas, tap(canvas, "n", 1.0, 17.0, 25.2, 17.45))
    canvas.box("met1", 2.35, 1.56, 2.65, 17.44)
    canvas.box("nwell", 0.6, 1.2, 25.6, 17.8)

    # enable switch
    enable = mos(canvas, "p", 1.0, 12.0, 0.42, 0.5, 1, "t")
    canvas.box("li", enable.sd[0][0], 9.8, enable.sd[0][2], enable.sd[0][3])
    source = contact(canvas, enable.sd[1])
    canvas.box("met1", source[0], source[1], 2.65, source[3])

    # left edge ports
    canvas.box("met1", 0.44, bottom_tap[1], bottom_tap[0], bottom_tap[3])
    gate_x, gate_y = middle(enable.gate_top)
    for name, x, y, bottom in (("vss", 0.6, 0.525, "met1"), ("vdd", 0.6, 1.775, "met1"),
                               ("ibias", 0.6, 9.815, "li"), ("en", gate_x, gate_y, "li")):
        via(canvas, x, y, bottom, "met2")
        canvas.box("met2", 0, y - 0.16, x + 0.16, y + 0.16)
        canvas.label("met2", name, 0.16, y)
        pins[name] = (0.16, y, "met2")

    # substrate rail
    contact(canvas, tap(canvas, "p", 0.4, 0.3, 38.9, 0.75))

    # output nmos
    output = mos(canvas, "n", 26.3, 1.3, 4, 1, 8, "t")
    for k, strip in enumerate(output.sd):
        contact(canvas, strip)
        x = middle(strip)[0]
        if k % 2 == 0:
            canvas.box("met1", x - 0.115, 0.31, x + 0.115, strip[3])
        else:
            via(canvas, x, 2.6, "met1", "met2")
    canvas.box("met2", 2.985, 2.35, 35.635, 2.85)
    out_x = middle(output.sd[1])[0]
    canvas.box("met2", out_x - 0.16, 0, out_x + 0.16, 2.6)
    canvas.label("met2", "out", out_x, 0.16)
    pins["out"] = (out_x, 0.16, "met2")

    # current mirror, ABBA
    mirror = mos(canvas, "n", 30.17, 6.6, 3, 1, 4, "t")
    for k, strip in enumerate(mirror.sd):
        contact(canvas, strip)
        x = middle(strip)[0]
        if k in (1, 3):
            canvas.box("met1", x - 0.115, 5.2, x + 0.115, strip[3])
        else:
            canvas.box("met1", x - 0.115, strip[1], x + 0.115, 17.455)
        if k in (0, 4):
            canvas.box("li", strip[0], 5.8, strip[2], strip[1] + 0.1)
    canvas.box("li", mirror.sd[2][0], mirror.sd[2][3] - 0.1, mirror.sd[2][2], 10.1)

    # input pair, ABBA in its own well
    pair = mos(canvas, "p", 30.17, 16.0, 1.5, 1, 4, "tbbt")
    for k, strip in enumerate(pair.sd):
        contact(canvas, strip)
        if k in (1, 3):
            via(canvas, middle(strip)[0], 16.75, "met1", "met2")
    contact(canvas, tap(canvas, "n", 29.2, 16.0, 29.65, 17.5))
    via(canvas, 29.425, 16.75, "met1", "met2")
    canvas.box("nwell", 28.87, 15.67, 35.95, 17.83)
    canvas.box("met2", tail_x - 0.16, 16.6, 34.345, 16.9)

    # top edge ports
    x, y = middle(pair.gate_top)
    via(canvas, x, y, "li", "met2")
    canvas.box("met2", x - 0.16, y, x + 0.16, OTA_HEIGHT)
    canvas.box("li", pair.gate_bottom[2], pair.gate_bottom[1], 36.385, pair.gate_bottom[3])
    via(canvas, 36.3, 15.485, "li", "met2")
    canvas.box("met2", 36.14, 15.485, 36.46, OTA_HEIGHT)
    for name, x in (("inp", x), ("inn", 36.3)):
        canvas.label("met2", name, x, OTA_HEIGHT - 0.16)
        pins[name] = (x, OTA_HEIGHT - 0.16, "met2")

    # zero resistor
    lower, upper = res_high_po(canvas, 38.1, 3.9, 10)
    canvas.box("li", output.gate_top[2], output.gate_top[1], lower[2], output.gate_top[3])

    # miller capacitor
    # Magic wants via2 at least 0.1 clear of capm. The bottom plate therefore reaches
    # down past the cap and meets the out bus there.
    mim(canvas, 26.6, 3.0, 12, 12)
    canvas.box("met3", 26.4, 2.35, 38.8, 2.85)
    for x in (29.025, 31.605, 34.185):
        via(canvas, x, 2.6, "met2", "met3")
    via(canvas, 38.275, 17.0, "li", "met4")
    canvas.box("met4", 38.025, 14.6, 38.525, 17.25)

    # thick oxide and outline
    canvas.box("hvi", 0, 0, OTA_WIDTH, OTA_HEIGHT)
    canvas.box("boundary", 0, 0, OTA_WIDTH, OTA_HEIGHT)
    return canvas, pins


# sampler and clamp

LENGTH = 1.08      # diffusion length of a one-finger 0.5 um device


def draw_sampler(layout):
    canvas = Canvas(layout, "sampler")
    pins = {}
    width, height = 52.0, 38.5
    nmos_top = 2.4      # NMOS diffusions are top-aligned, straps up
    pmos_bottom = 10.7  # PMOS diffusions are bottom-aligned, straps down
    nmos_strap = nmos_top + 0.515
    pmos_strap = pmos_bottom - 0.515

    # strobe buses, top to bottom
    # Every PMOS gate lands on a higher bus than the NMOS gate below it, so the two gate
    # risers of a column never meet. The dummies break that order and are offset instead.
    names = ["s1_b", "s2_b", "rs_b", "rr_b", "rz_b", "vrdrl", "rz", "rr", "rs", "s2", "s1"]
    bus = {name: 9.6 - 0.6 * k for k, name in enumerate(names)}

    # switches, left half and its mirror image
    for side in (0, 1):
        def at(x):
            return x if side == 0 else width - x

        def device(kind, x, w, gates):
            left = x if side == 0 else width - x - LENGTH
            y = nmos_top - w if kind == "n" else pmos_bottom
            mos(canvas, kind, left, y, w, 0.5, 1, gates)

        def strobe(x, y_from, net):
            riser(canvas, at(x), y_from, bus[net])

        signal, reference = ("s1", "rs") if side == 0 else ("s2", "rr")
        device("n", 20.12, 1.0, "t")
        device("p", 20.12, 1.0, "b")
        device("n", 21.7, 0.84, "t")
        device("p", 21.7, 0.84, "b")
        device("n", 24.08, 0.42, "t")
        device("p", 23.08, 0.42, "b")
        strobe(20.66, nmos_strap, signal)
        strobe(20.66, pmos_strap, signal + "_b")
        strobe(22.24, nmos_strap, reference)
        strobe(22.24, pmos_strap, reference + "_b")
        strobe(24.62, nmos_strap, reference + "_b")
        strobe(23.62, pmos_strap, reference)

        # sample node between S and R
        canvas.box("li", at(20.97), 1.9, at(21.93), 2.07)
        canvas.box("li", at(20.97), 11.03, at(21.93), 11.2)
        via(canvas, at(21.45), 1.985, "li", "met1")
        via(canvas, at(21.45), 11.115, "li", "met1")
        wire(canvas, "met1", [(at(21.45), 1.985), (at(21.45), 14.0)], 0.17)
        via(canvas, at(21.45), 14.0, "met1", "met4")
        canvas.box("met4", at(21.05), 13.75, at(21.85), 16.25)

        # column line
        via(canvas, at(20.265), 1.9, "li", "met1")
        via(canvas, at(20.265), 11.2, "li", "met1")
        wire(canvas, "met1", [(at(20.265), 1.9), (at(20.265), 13.2)], 0.17)
        via(canvas, at(20.265), 13.2, "met1", "met2")

        # ota_in across the rows
        # The riser runs midway between the two dummy gate risers, so that ota_in couples
        # equally to both phases of its readout switch.
        for x in (22.635, 23.225, 24.015):
            canvas.box("li", at(x - 0.085), 11.0, at(x + 0.085), 11.65)
        for x in (22.635, 24.225, 25.015):
            canvas.box("li", at(x - 0.085), 1.45, at(x + 0.085), 2.1)
        via(canvas, at(24.225), 2.19, "li", "met1")
        via(canvas, at(24.015), 10.91, "li", "met1")
        wire(canvas, "met1", [(at(24.12), 2.19), (at(24.12), 10.91)], 0.17)

        # sample capacitor and its bottom plate to vss
        mim(canvas, min(at(2.6), at(24.8)), 15.75, 22.2, 22.2)
        canvas.box("met3", at(2.4), 0.475, at(3.4), 15.75)
        via(canvas, at(2.9), 0.725, "met1", "met3")

    # input reset, on the centre line
    mos(canvas, "n", 25.46, nmos_top - 0.42, 0.42, 0.5, 1, "t")
    mos(canvas, "p", 25.46, pmos_bottom, 0.42, 0.5, 1, "b")
    for y_from, net in ((nmos_strap, "rz"), (pmos_strap, "rz_b")):
        riser(canvas, 26.0, y_from, bus[net])
    via(canvas, 26.395, 2.19, "li", "met1")
    via(canvas, 26.395, 10.91, "li", "met1")
    wire(canvas, "met1", [(26.395, 2.19), (26.395, 10.91)], 0.17)
    via(canvas, 26.395, bus["vrdrl"], "met1", "met2")

    # row implants
    # One implant box per row keeps the gaps between devices clear of the implant spacing rule.
    canvas.box("nsdm", 19.995, 1.275, 32.005, 2.525)
    canvas.box("psdm", 19.995, 10.575, 32.005, 11.825)

    # ota_in bars and output
    canvas.box("li", 25.52, 11.0, 25.69, 11.65)
    canvas.box("li", 25.52, 1.45, 25.69, 2.1)
    canvas.box("li", 22.55, 11.58, 29.45, 11.75)
    canvas.box("li", 22.55, 1.35, 29.45, 1.52)
    via(canvas, 26.0, 1.435, "li", "met2")
    wire(canvas, "met2", [(26.0, 1.435), (26.0, 0.15)], 0.3)
    edge_pin(canvas, pins, "ota_in", 26.0, 0.1)

    # strobe buses
    # The buses run the full width so that Cs and Cr see the same wiring below them.
    for name in names:
        canvas.box("met2", 0.0, bus[name] - 0.15, 51.7, bus[name] + 0.15)
        edge_pin(canvas, pins, name, 0.1, bus[name])

    # column line to the top edge
    wire(canvas, "met2", [(20.265, 13.2), (31.735, 13.2)], 0.3)
    wire(canvas, "met2", [(26.0, 13.2), (26.0, height - 0.15)], 0.3)
    edge_pin(canvas, pins, "col", 26.0, height - 0.1)

    # nwell and vdd
    canvas.box("nwell", 19.7, 9.9, 32.3, 13.05)
    tap(canvas, "n", 20.1, 12.2, 31.9, 12.65)
    for x in (23.0, 24.5, 26.0, 27.5, 29.0):
        via(canvas, x, 12.425, "li", "met2")
    canvas.box("met2", 0.0, 12.2, 51.7, 12.65)
    edge_pin(canvas, pins, "vdd", 0.1, 12.425)

    vss_rail(canvas, pins, 19.9, 32.1, 51.7)
    outline(canvas, width, height)
    return canvas, pins


def draw_clamp(layout):
    canvas = Canvas(layout, "clamp")
    pins = {}
    width, height = 28.0, 34.4

    # switch
    mos(canvas, "n", 3.0, 1.58, 0.42, 0.5, 1, "t")
    mos(canvas, "p", 3.0, 5.5, 0.42, 0.5, 1, "b")
    bus = {"cl": 3.2, "vcl": 3.8, "cl_b": 4.4}
    for y_from, net in ((2.515, "cl"), (4.985, "cl_b")):
        riser(canvas, 3.54, y_from, bus[net])

    # reference side
    via(canvas, 3.145, 1.79, "li", "met1")
    via(canvas, 3.145, 5.71, "li", "met1")
    wire(canvas, "met1", [(3.145, 1.79), (3.145, 5.71)], 0.17)
    via(canvas, 3.145, bus["vcl"], "met1", "met2")

    # buses out to the left edge
    for name, end in (("cl", 3.7), ("vcl", 3.305), ("cl_b", 3.7)):
        canvas.box("met2", 0.0, bus[name] - 0.15, end, bus[name] + 0.15)
        edge_pin(canvas, pins, name, 0.1, bus[name])

    # out, from the bottom edge up to the top plate
    via(canvas, 3.935, 1.79, "li", "met2")
    via(canvas, 3.935, 5.71, "li", "met1")
    wire(canvas, "met2", [(3.935, 1.79), (3.935, 0.15)], 0.3)
    wire(canvas, "met1", [(3.935, 1.79), (3.935, 7.6)], 0.17)
    via(canvas, 3.935, 7.6, "met1", "met4")
    canvas.box("met4", 3.535, 7.35, 4.335, 9.7)
    edge_pin(canvas, pins, "out", 3.935, 0.1)

    # coupling capacitor, bottom plate up to the top edge
    mim(canvas, 2.0, 9.25, 24.0, 24.0)
    canvas.box("met3", 13.5, 33.45, 14.5, 34.35)
    via(canvas, 14.0, 34.05, "met2", "met3")
    wire(canvas, "met2", [(14.0, 34.05), (14.0, height - 0.15)], 0.3)
    edge_pin(canvas, pins, "drive", 14.0, height - 0.1)

    # nwell and vdd
    canvas.box("nwell", 1.95, 4.7, 5.1, 7.2)
    tap(canvas, "n", 2.4, 6.35, 4.7, 6.8)
    via(canvas, 2.9, 6.575, "li", "met2")
    canvas.box("met2", 0.0, 6.35, 5.0, 6.8)
    edge_pin(canvas, pins, "vdd", 0.1, 6.575)

    vss_rail(canvas, pins, 2.4, 4.7, 5.0)
    outline(canvas, width, height)
    return canvas, pins


# core

CHANNEL = 6.0
GAP = 4.0

# Nets that more than one cell takes from the left edge run up the channel on met3, one
# track each, and are labelled at the track's foot.
TRACKS = {"vss": (0.5, 1.5), "vdd": (2.0, 3.0), "vrdrl": (3.5, 4.0), "en": (4.5, 5.0)}


def draw_core(layout):
    canvas = Canvas(layout, "core")
    pixel, pixel_pins = draw_pixel(layout)
    sampler, sampler_pins = draw_sampler(layout)
    ota, ota_pins = draw_ota(layout)
    clamp, clamp_pins = draw_clamp(layout)

    # placement, out driver at the bottom and the pixel on top
    # Each input sits straight under the output that feeds it, except the clamp node, which
    # jogs over to the driver's input.
    ota_x = CHANNEL
    sampler_x = ota_x + ota_pins["inp"][0] - sampler_pins["ota_in"][0]
    clamp_x = ota_x + ota_pins["out"][0] - clamp_pins["drive"][0]
    pixel_x = sampler_x + sampler_pins["col"][0] - pixel_pins["col"][0]
    driver_y = 2.5
    clamp_y = driver_y + OTA_HEIGHT + GAP
    ota_y = clamp_y + 34.4 + GAP
    sampler_y = ota_y + OTA_HEIGHT + GAP
    pixel_y = sampler_y + 38.5 + GAP
    width = sampler_x + 52.0
    height = pixel_y + PIXEL_PITCH
    placed = {"driver": (ota, ota_pins, ota_x, driver_y), "clamp": (clamp, clamp_pins, clamp_x, clamp_y),
              "ota": (ota, ota_pins, ota_x, ota_y), "sampler": (sampler, sampler_pins, sampler_x, sampler_y),
              "pixel": (pixel, pixel_pins, pixel_x, pixel_y)}
    for cell, pins, x, y in placed.values():
        canvas.place(cell, x, y)

    def pin(instance, name):
        cell, pins, x, y = placed[instance]
        return (x + pins[name][0], y + pins[name][1])

    # signal path
    col = pin("pixel", "col")
    wire(canvas, "met2", [(col[0], pixel_y + 0.2), pin("sampler", "col")], 0.4)
    wire(canvas, "met2", [pin("sampler", "ota_in"), pin("ota", "inp")], 0.3)
    wire(canvas, "met2", [pin("ota", "out"), pin("clamp", "drive")], 0.3)
    hold, driver_in = pin("clamp", "out"), pin("driver", "inp")
    middle_y = (clamp_y + driver_y + OTA_HEIGHT) / 2 + 0.5
    wire(canvas, "met2", [hold, (hold[0], middle_y), (driver_in[0], middle_y), driver_in], 0.3)
    out = pin("driver", "out")
    wire(canvas, "met2", [out, (out[0], 0.15)], 0.3)

    # unity-gain feedback round the right side of each amplifier
    for instance, y in (("ota", ota_y), ("driver", driver_y)):
        output, inverting = pin(instance, "out"), pin(instance, "inn")
        right = ota_x + OTA_WIDTH + 1.4
        below, above = y - 1.5, y + OTA_HEIGHT + 1.5
        wire(canvas, "met2", [output, (output[0], below), (right, below), (right, above),
                              (inverting[0], above), inverting], 0.3)

    # channel tracks
    reach = {"vss": pixel_y - 1.5, "vdd": pixel_y - 2.5, "vrdrl": pin("sampler", "vrdrl")[1],
             "en": pin("ota", "en")[1]}
    for net, (left, right) in TRACKS.items():
        canvas.box("met3", left, 0.3, right, reach[net] + 0.25)
        canvas.label("met3", net, (left + right) / 2, 0.55)
    taps = [("sampler", "vss", "vss"), ("sampler", "vdd", "vdd"), ("sampler", "vrdrl", "vrdrl"),
            ("ota", "vss", "vss"), ("ota", "vdd", "vdd"), ("ota", "en", "en"),
            ("clamp", "vss", "vss"), ("clamp", "vdd", "vdd"), ("clamp", "vcl", "vrdrl"),
            ("driver", "vss", "vss"), ("driver", "vdd", "vdd"), ("driver", "en", "en")]
    for instance, name, net in taps:
        x, y = pin(instance, name)
        track = sum(TRACKS[net]) / 2
        via(canvas, track, y, "met2", "met3")
        wire(canvas, "met2", [(track, y), (x, y)], 0.3)

    # pixel supplies, brought down into the gap under the pixel
    # vss crosses over the end of the vdd track, so it runs higher
    for net, y in (("vss", pixel_y - 1.5), ("vdd", pixel_y - 2.5)):
        x = pixel_x + {"vss": 14.4, "vdd": 13.0}[net]
        wire(canvas, "met2", [(x, pixel_y + 0.2), (x, y)], 0.4)
        via(canvas, x, y, "met2", "met3")
        wire(canvas, "met3", [(sum(TRACKS[net]) / 2, y), (x, y)], 0.5)

    # left edge ports
    ports = [("sampler", name, name) for name in
             ("s1", "s2", "rs", "rr", "rz", "rz_b", "rr_b", "rs_b", "s2_b", "s1_b")]
    ports += [("ota", "ibias", "ibias"), ("clamp", "cl", "cl"), ("clamp", "cl_b", "cl_b"),
              ("driver", "ibias", "ibias_driver")]
    for instance, name, net in ports:
        x, y = pin(instance, name)
        wire(canvas, "met2", [(0.15, y), (x, y)], 0.3)
        canvas.label("met2", net, 0.15, y)
    for name in ("rdr", "vrst", "sel"):
        x, y = pin("pixel", name)
        canvas.box("met1", 0, y - 0.2, pixel_x, y + 0.2)
        canvas.label("met1", name, 0.2, y)

    # top and bottom ports
    canvas.label("met2", "col", col[0], height - 0.2)
    canvas.label("met1", "pd", *pin("pixel", "pd"))
    canvas.label("met2", "out", out[0], 0.15)

    canvas.box("hvi", 0, 0, width, height)
    canvas.box("boundary", 0, 0, width, height)
    return canvas


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_pixel, draw_sampler, draw_clamp, draw_ota, draw_core):
        layout = db.Layout()
        layout.dbu = 0.001
        drawn = draw(layout)
        canvas = drawn[0] if isinstance(drawn, tuple) else drawn
        layout.write(str(folder / f"{canvas.name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: core_layout.py OUT_FOLDER")
    main(sys.argv[1])
