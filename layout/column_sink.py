"""Layout of the column sink. Run with $PYTHON_EXE: python layout/column_sink.py OUT_FOLDER"""

from draw import IMPLANT, Canvas, contact, edge_pin, main, middle, mos, outline, tap, via

SINK_WIDTH = 33.4
SINK_HEIGHT = 16.8

ROW_X = 1.6           # left end of both rows
ISLAND_GAP = 0.3      # diffusion spacing inside hvi
CASCODE_Y = 3.0
MIRROR_Y = 13.8
CASCODE_W, CASCODE_L = 8, 2
MIRROR_W, MIRROR_L = 1, 4
SWITCH_X, SWITCH_Y = 23.0, 5.0

# met2 buses
EN_Y = 1.3
DRAIN_Y = 2.0
X_OUT_Y = 12.3
X_REF_Y = 12.9
IREF_Y = 12.6
IREF_X = 1.285


def x_of(strip):
    return middle(strip)[0]


def island_row(canvas, x, y, w, l, islands):
    """Diffusion islands side by side, each given as its gate sides ('t' or 'b' per finger).
    One nsdm box covers the row, because the implants of islands 0.3 apart would leave a
    sliver narrower than the implant spacing."""
    devices = []
    for gates in islands:
        device = mos(canvas, "n", x, y, w, l, len(gates), gates)
        devices.append(device)
        x = device.diff[2] + ISLAND_GAP
    canvas.box("nsdm", devices[0].diff[0] - IMPLANT, y - IMPLANT, devices[-1].diff[2] + IMPLANT,
               y + w + IMPLANT)
    return devices


def tie_dummy(canvas, left, right, strap, rail_y):
    """A dummy's gate strap and its strips either side joined on li and run to a tap at rail_y."""
    canvas.box("li", left[0], strap[1], right[2], strap[3])
    for strip in (left, right):
        canvas.box("li", strip[0], min(strip[1], rail_y), strip[2], max(strip[3], rail_y))


def draw_column_sink(layout):
    canvas = Canvas(layout, "column_sink")
    pins = {}
    width, height = SINK_WIDTH, SINK_HEIGHT

    # substrate taps below the cascodes and above the mirror, joined along the left edge
    bottom_tap = tap(canvas, "p", 0.4, 0.3, width - 0.4, 0.75)
    top_tap = tap(canvas, "p", 0.4, 15.9, width - 0.4, 16.35)
    bottom_rail, top_rail = contact(canvas, bottom_tap), contact(canvas, top_tap)
    canvas.box("met1", 0.3, bottom_rail[1], 0.7, top_rail[3])
    via(canvas, 0.5, 0.525, "met1", "met2")
    canvas.box("met2", 0.0, 0.365, 0.66, 0.685)
    edge_pin(canvas, pins, "vss", 0.16, 0.525)

    # cascode row: dummy, out1 out2, ref, out3 out4, dummy
    left_dummy, pair_left, reference, pair_right, right_dummy = island_row(
        canvas, ROW_X, CASCODE_Y, CASCODE_W, CASCODE_L, ["b", "tt", "t", "tt", "b"])
    for dummy in (left_dummy, right_dummy):
        tie_dummy(canvas, *dummy.sd, dummy.gate_bottom, bottom_tap[3])

    # mirror row: dummy out1 out2 ref, out3 out4 dummy
    # The reference drain cannot share diffusion with an output, so the row breaks after it.
    mirror_left, mirror_right = island_row(canvas, ROW_X, MIRROR_Y, MIRROR_W, MIRROR_L,
                                           ["tbbb", "bbt"])
    tie_dummy(canvas, *mirror_left.sd[0:2], mirror_left.gate_top, top_tap[1])
    tie_dummy(canvas, *mirror_right.sd[2:4], mirror_right.gate_top, top_tap[1])

    # mirror sources up to the top rail
    for strip in (mirror_left.sd[0], mirror_left.sd[1], mirror_left.sd[3],
                  mirror_right.sd[0], mirror_right.sd[2], mirror_right.sd[3]):
        source = contact(canvas, strip)
        canvas.box("met1", source[0], source[1], source[2], top_rail[3])

    # x_out and x_ref between the rows
    for strip, bus_y in ((mirror_left.sd[2], X_OUT_Y), (mirror_right.sd[1], X_OUT_Y),
                         (mirror_left.sd[4], X_REF_Y)):
        drain = contact(canvas, strip)
        canvas.box("met1", drain[0], bus_y, drain[2], drain[3])
        via(canvas, x_of(strip), bus_y, "met1", "met2")
    for strip, bus_y in ((pair_left.sd[0], X_OUT_Y), (pair_left.sd[2], X_OUT_Y),
                         (pair_right.sd[0], X_OUT_Y), (pair_right.sd[2], X_OUT_Y),
                         (reference.sd[0], X_REF_Y)):
        source = contact(canvas, strip)
        canvas.box("met1", source[0], source[1], source[2], bus_y)
        via(canvas, x_of(strip), bus_y, "met1", "met2")
    canvas.box("met2", x_of(pair_left.sd[0]) - 0.16, X_OUT_Y - 0.15,
               x_of(mirror_right.sd[1]) + 0.16, X_OUT_Y + 0.15)
    canvas.box("met2", x_of(reference.sd[0]) - 0.16, X_REF_Y - 0.15,
               x_of(mirror_left.sd[4]) + 0.16, X_REF_Y + 0.15)

    # iref: both gate straps, the reference cascode's drain and the left edge
    cascode_strap = pair_left.gate_top
    mirror_strap = mirror_left.gate_bottom
    canvas.box("li", IREF_X - 0.085, cascode_strap[1], pair_right.gate_top[2], cascode_strap[3])
    canvas.box("li", IREF_X - 0.085, mirror_strap[1], mirror_right.gate_bottom[2], mirror_strap[3])
    canvas.box("li", IREF_X - 0.085, cascode_strap[1], IREF_X + 0.085, mirror_strap[3])
    diode = reference.sd[1]
    canvas.box("li", diode[0], diode[3] - 0.1, diode[2], cascode_strap[3])
    via(canvas, IREF_X, IREF_Y, "li", "met2")
    canvas.box("met2", 0.0, IREF_Y - 0.15, IREF_X + 0.16, IREF_Y + 0.15)
    edge_pin(canvas, pins, "iref", 0.16, IREF_Y)

    # enable switch beside the cascodes
    switch = mos(canvas, "n", SWITCH_X, SWITCH_Y, 2, 0.5, 1, "b")
    drain_strip, col_strip = switch.sd

    # drain bus from the output cascodes to the switch
    for strip in (pair_left.sd[1], pair_right.sd[1], drain_strip):
        drain = contact(canvas, strip)
        canvas.box("met1", drain[0], DRAIN_Y, drain[2], drain[3])
        via(canvas, x_of(strip), DRAIN_Y, "met1", "met2")
    canvas.box("met2", x_of(pair_left.sd[1]) - 0.16, DRAIN_Y - 0.15, x_of(drain_strip) + 0.16,
               DRAIN_Y + 0.15)

    # en from the left edge to the switch gate
    en_x = x_of(drain_strip) - 0.7
    strap = switch.gate_bottom
    strap_y = middle(strap)[1]
    canvas.box("li", en_x - 0.085, strap[1], strap[2], strap[3])
    via(canvas, en_x, strap_y, "li", "met1")
    canvas.box("met1", en_x - 0.085, EN_Y, en_x + 0.085, strap_y)
    via(canvas, en_x, EN_Y, "met1", "met2")
    canvas.box("met2", 0.0, EN_Y - 0.15, en_x + 0.16, EN_Y + 0.15)
    edge_pin(canvas, pins, "en", 0.16, EN_Y)

    # col down to the bottom edge
    contact(canvas, col_strip)
    col_x, col_y = (round(value, 3) for value in middle(col_strip))
    via(canvas, col_x, col_y, "met1", "met2")
    canvas.box("met2", col_x - 0.15, 0.0, col_x + 0.15, col_y)
    edge_pin(canvas, pins, "col", col_x, 0.16)

    outline(canvas, width, height)
    return canvas, pins


if __name__ == "__main__":
    main(draw_column_sink)
