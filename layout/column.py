"""Assembly of the whole column. Run with $PYTHON_EXE: python layout/column.py OUT_FOLDER"""

import klayout.db as db

from bias import BIAS_HEIGHT, draw_bias
from column_sink import draw_column_sink
from core import draw_core
from draw import Canvas, main, via, wire
from level_shifter import SHIFTER_HEIGHT, SHIFTER_WIDTH, draw_level_shifter
from pixel import PIXEL_PITCH, draw_pixel
from row_slice import SLICE_WIDTH, draw_row_slice

ROWS = 16

# The core's placement of pixel 0, which the other rows stack on
PIXEL_X = 38.295
PIXEL_Y = 131.9

# strips left of the core, right to left: fan, switch shifters, supply bus
FAN_RIGHT = -1.5
FAN_PITCH = 1.0
SHIFTER_X = -19.5 - SHIFTER_WIDTH
SHIFTER_Y = 10.0
BUS = {"vss": -35.0, "vdd": -36.5, "vddl": -38.0, "vrst": -39.5, "vrdrh": -41.0, "vrdrl": -42.5}
LEFT = -43.5

BIAS_Y = -70.0
SINK_GAP = 2.0

# Switch shifters from the bottom of their stack up
SWITCHES = ["en", "cl", "rz", "rr", "rs", "s2", "s1", "rdr"]

# Fan lines from the core outwards. Each is a met3 run at its own x; s1_b sits nearer the core than
# s2_b, because its stub into the core passes the point where s2_b leaves its shifter.
FAN = ["en_h", "en_hb", "iref_sink", "iref_ota", "iref_driver", "s1_hb", "s1_h", "s2_hb", "s2_h",
       "rs_hb", "rs_h", "rr_hb", "rr_h", "rz_hb", "rz_h", "cl_hb", "cl_h", "rdr_h"]

# core pins on its left edge (met2) that each fan line enters
CORE_PINS = {"s1_h": "s1", "s1_hb": "s1_b", "s2_h": "s2", "s2_hb": "s2_b", "rs_h": "rs", "rs_hb": "rs_b",
             "rr_h": "rr", "rr_hb": "rr_b", "rz_h": "rz", "rz_hb": "rz_b", "cl_h": "cl", "cl_hb": "cl_b",
             "iref_ota": "ibias", "iref_driver": "ibias_driver"}

# straps from the bus and the rdr fan line onto the slices' rails, on met4 across slice 1
STRAPS = {"rdr_h": 148.0, "vss": 149.5, "vdd": 151.0, "vddl": 152.5, "vrst": 154.0, "vrdrl": 155.5,
          "vrdrh": 157.0}

# the shifter stack's rails reach the bus on met2 below the stack, the leftmost rail highest
SHIFTER_RAILS = {"vddl": 9.0, "vss": 8.0, "vdd": 7.0}

# the core's met3 tracks reach the bus on met4 near the bottom
CORE_TRACKS = {"vss": (1.0, 2.0), "vdd": (2.5, 3.5), "vrdrl": (3.75, 5.0)}
CORE_EN = (4.75, 1.2)


def label_pins(layout, draw):
    """A cell's pins without drawing it into the column's layout."""
    return draw(db.Layout())[1]


def labels(canvas):
    """The cell's own labels on any layer: {text: (x, y)}."""
    found = {}
    for layer in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(layer).each(db.Shapes.STexts):
            text = shape.dtext
            found[text.string] = (text.x, text.y)
    return found


def draw_column(layout):
    canvas = Canvas(layout, "column")
    core = draw_core(layout)
    core_pins = labels(core)
    slice_cell, slice_pins = draw_row_slice(layout)
    shifter = layout.cell("level_shifter")
    shifter_pins = label_pins(layout, draw_level_shifter)
    pixel = layout.cell("pixel")
    pixel_pins = label_pins(layout, draw_pixel)
    sink, sink_pins = draw_column_sink(layout)
    bias, bias_pins = draw_bias(layout)

    def place(cell, x, y):
        canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, x, y)))

    def at(pins, name, x, y):
        return (x + pins[name][0], y + pins[name][1])

    # core, pixels and row slices
    place(core.cell, 0, 0)
    slice_x = PIXEL_X - SLICE_WIDTH
    for row in range(ROWS):
        y = PIXEL_Y + row * PIXEL_PITCH
        if row:
            place(pixel, PIXEL_X, y)
        canvas.place(slice_cell, slice_x, y)
    top = PIXEL_Y + ROWS * PIXEL_PITCH

    # column sink above the top pixel, col straight up from the pixels
    col_x = PIXEL_X + pixel_pins["col"][0]
    sink_x = col_x - sink_pins["col"][0]
    sink_y = top + SINK_GAP
    canvas.place(sink, sink_x, sink_y)
    canvas.box("met2", col_x - 0.2, top - 0.2, col_x + 0.2, sink_y + 0.4)

    # switch shifters, abutting in one stack
    for k, name in enumerate(SWITCHES):
        place(shifter, SHIFTER_X, SHIFTER_Y + k * SHIFTER_HEIGHT)
    stack_top = SHIFTER_Y + len(SWITCHES) * SHIFTER_HEIGHT

    def shifter_pin(name, pin):
        return at(shifter_pins, pin, SHIFTER_X, SHIFTER_Y + SWITCHES.index(name) * SHIFTER_HEIGHT)

    # bias below the core
    canvas.place(bias, 0.0, BIAS_Y)

    def bias_pin(name):
        return at(bias_pins, name, 0.0, BIAS_Y)

    bottom = BIAS_Y
    sink_top = sink_y + sink.bbox()[3]

    # supply bus
    for net, x in BUS.items():
        canvas.box("met3", x - 0.4, bottom + 0.3, x + 0.4, sink_top)
        canvas.label("met3", net, x, bottom + 0.6)

    # fan lines: where each starts and where it ends
    fan_x = {net: FAN_RIGHT - k * FAN_PITCH for k, net in enumerate(FAN)}
    ends = {net: [] for net in FAN}

    # shifter outputs, met1 from the stack's right edge
    for name in SWITCHES:
        for pin, suffix in (("out", "_h"), ("out_b", "_hb")):
            net = name + suffix
            if net not in fan_x:
                continue
            x, y = shifter_pin(name, pin)
            wire(canvas, "met1", [(x, y), (fan_x[net], y)], 0.4)
            via(canvas, fan_x[net], y, "met1", "met3")
            ends[net].append(y)

    # into the core's left edge, met2 stubs onto its pins
    for net, pin in CORE_PINS.items():
        x, y = at(core_pins, pin, 0, 0)
        via(canvas, fan_x[net], y, "met2", "met3")
        wire(canvas, "met2", [(fan_x[net], y), (x + 0.15, y)], 0.3)
        ends[net].append(y)
    x, y = CORE_EN
    via(canvas, fan_x["en_h"], y, "met2", "met3")
    via(canvas, x, y, "met2", "met3")
    wire(canvas, "met2", [(fan_x["en_h"], y), (x, y)], 0.3)
    ends["en_h"].append(y)

    # bias pins on its left edge
    for net, pin in (("en_h", "en"), ("en_hb", "en_b"), ("iref_sink", "iref_sink"), ("iref_ota", "iref_ota"),
                     ("iref_driver", "iref_driver")):
        x, y = bias_pin(pin)
        via(canvas, fan_x[net], y, "met2", "met3")
        wire(canvas, "met2", [(fan_x[net], y), (x + 0.15, y)], 0.3)
        ends[net].append(y)
    for net in ("vdd", "vss"):
        x, y = bias_pin(net)
        via(canvas, BUS[net], y, "met2", "met3")
        wire(canvas, "met2", [(BUS[net], y), (x + 0.15, y)], 0.3)

    # sink pins on its left edge
    for net, pin in (("en_h", "en"), ("iref_sink", "iref")):
        x, y = at(sink_pins, pin, sink_x, sink_y)
        via(canvas, fan_x[net], y, "met2", "met3")
        wire(canvas, "met2", [(fan_x[net], y), (x + 0.15, y)], 0.3)
        ends[net].append(y)
    x, y = at(sink_pins, "vss", sink_x, sink_y)
    drop = sink_x - 1.2
    via(canvas, BUS["vss"], y, "met3", "met4")
    wire(canvas, "met4", [(BUS["vss"], y), (drop, y)], 0.5)
    via(canvas, drop, y, "met2", "met4")
    wire(canvas, "met2", [(drop, y), (x + 0.15, y)], 0.3)

    # slice rails, strapped on met4 across slice 1
    for net, y in STRAPS.items():
        rail_x = slice_x + slice_pins[net][0]
        if net == "rdr_h":
            start = fan_x[net]
            ends[net].append(y)
        else:
            start = BUS[net]
        via(canvas, start, y, "met3", "met4")
        wire(canvas, "met4", [(start, y), (rail_x, y)], 0.5)
        via(canvas, rail_x, y, "met2", "met4")

    # fan lines themselves
    for net, points in ends.items():
        if len(points) < 2:
            raise ValueError(f"fan line {net} has {len(points)} ends")
        canvas.box("met3", fan_x[net] - 0.15, min(points) - 0.25, fan_x[net] + 0.15, max(points) + 0.25)
        # ends closer than a pad and its spacing are joined at pad width, to leave no notch
        if max(points) - min(points) < 1.5:
            for layer in ("met2", "met3"):
                canvas.box(layer, fan_x[net] - 0.25, min(points) - 0.25, fan_x[net] + 0.25, max(points) + 0.25)

    # shifter rails to the bus, below the stack
    for net, y in SHIFTER_RAILS.items():
        rail_x = SHIFTER_X + shifter_pins[net][0]
        canvas.box("met2", rail_x - 0.2, y - 0.15, rail_x + 0.2, SHIFTER_Y + 0.1)
        via(canvas, BUS[net], y, "met2", "met3")
        wire(canvas, "met2", [(BUS[net], y), (rail_x, y)], 0.3)

    # the core's supply tracks to the bus
    for net, (x, y) in CORE_TRACKS.items():
        via(canvas, BUS[net], y, "met3", "met4")
        via(canvas, x, y, "met3", "met4")
        wire(canvas, "met4", [(BUS[net], y), (x, y)], 0.5)

    # logic inputs, met2 from the left edge
    for name in SWITCHES:
        x, y = shifter_pin(name, "in")
        via(canvas, x + 0.25, y, "met1", "met2")
        wire(canvas, "met2", [(LEFT, y), (x + 0.25, y)], 0.3)
        canvas.label("met2", name, LEFT + 0.2, y)
    for row in range(ROWS):
        x, y = at(slice_pins, "sel", slice_x, PIXEL_Y + row * PIXEL_PITCH)
        via(canvas, x + 0.25, y, "met1", "met2")
        wire(canvas, "met2", [(LEFT, y), (x + 0.25, y)], 0.3)
        canvas.label("met2", f"sel{row}", LEFT + 0.2, y)

    # out down to the bottom edge, and the sense nodes
    x, y = at(core_pins, "out", 0, 0)
    canvas.box("met2", x - 0.15, bottom + 0.1, x + 0.15, y)
    canvas.label("met2", "out", x, bottom + 0.3)
    for row in range(ROWS):
        x, y = at(pixel_pins, "pd", PIXEL_X, PIXEL_Y + row * PIXEL_PITCH)
        canvas.label("met1", f"pd{row}", x, y)

    # thick-oxide marker and boundary over everything
    right = max(core.bbox()[2], sink_x + sink.bbox()[2])
    canvas.box("hvi", LEFT, bottom, right, sink_top)
    canvas.box("boundary", LEFT, bottom, right, sink_top)
    return canvas, {}


if __name__ == "__main__":
    main(draw_column)
