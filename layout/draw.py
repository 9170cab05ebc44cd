"""Drawing helpers shared by the layout scripts, in um."""

import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "hvi": (75, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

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

VIA_PAD = {"mcon": 0.29, "via": 0.32, "via2": 0.5, "via3": 0.5, "via4": 1.6}
VIA_SIZE = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}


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


# output

def write(draw, folder):
    """Draws a cell and the cells it places into FOLDER/NAME.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{layout.top_cell().name}.gds"))


def main(draw):
    if len(sys.argv) != 2:
        sys.exit(f"usage: {Path(sys.argv[0]).name} OUT_FOLDER")
    write(draw, sys.argv[1])
