"""Layout of the bias. Run with $PYTHON_EXE: python layout/bias.py OUT_FOLDER"""

from draw import (Canvas, contact, edge_pin, main, middle, mos, outline, res_high_po, riser, tap, via,
                  vss_rail, wire)

BIAS_WIDTH = 31.8
BIAS_HEIGHT = 64.5

RSET_LENGTH = 57.4
RESISTOR_X = 28.0     # left dummy, then Rset and the right dummy
RESISTOR_PITCH = 0.95
RESISTOR_Y = 2.0

MIRROR_Y = 2.0        # NMOS mirror row, w = 10
STARTUP_TOP = 22.6    # start-up NMOS, top-aligned, straps up
PMOS_Y = 28.0         # PMOS mirror row, straps down
HOLD_X = 3.2
HOLD_Y = 32.5         # first of the six hold rows
HOLD_PITCH = 2.0

# met2 buses
BUS = {"iref_driver": 13.4, "iref_ota": 14.0, "vp_mirror": 14.6, "vn_mirror": 15.2, "src": 1.5,
       "start": 23.8, "start_b": 24.35, "vn": 24.9, "vp": 25.45, "en": 26.0, "en_b": 26.55,
       "iref_sink": 30.6, "vdd": 31.2}
SPINE_X = 0.5         # vss on met1 up the left edge
RIGHT_SPINE_X = 31.1  # vss on met1 right of the resistors


def x_of(box):
    return middle(box)[0]


def draw_bias(layout):
    canvas = Canvas(layout, "bias")
    pins = {}
    width, height = BIAS_WIDTH, BIAS_HEIGHT

    def bus(net, left, right):
        y = BUS[net]
        canvas.box("met2", max(0.0, left - 0.16), y - 0.15, right + 0.16, y + 0.15)

    def drop(strip, net):
        """Contacts a source or drain strip and runs its met1 to the net's bus."""
        x, y = x_of(strip), BUS[net]
        canvas.box("met1", strip[0] - 0.03, min(y, strip[1]), strip[2] + 0.03, max(y, strip[3]))
        canvas.cuts("mcon", *strip)
        via(canvas, x, y, "met1", "met2")

    def to_tap(strip, tap_top):
        canvas.box("li", strip[0], tap_top - 0.1, strip[2], strip[1] + 0.1)

    # substrate rail and left vss spine
    vss_rail(canvas, pins, 0.4, 26.5, RIGHT_SPINE_X + 0.2)
    canvas.box("met1", SPINE_X - 0.2, 0.45, SPINE_X + 0.2, 39.6)

    # nmos mirror row, common centroid: driver, ota, k k, ref, k k, ota, driver
    # Every gate is on vn, joined by one li bar over the straps.
    pair_left = mos(canvas, "n", 1.2, MIRROR_Y, 10, 2, 2, "t")
    k_left = mos(canvas, "n", 6.87, MIRROR_Y, 10, 2, 2, "t")
    reference = mos(canvas, "n", 12.54, MIRROR_Y, 10, 2, 1, "t")
    k_right = mos(canvas, "n", 15.92, MIRROR_Y, 10, 2, 2, "t")
    pair_right = mos(canvas, "n", 21.59, MIRROR_Y, 10, 2, 2, "t")
    bar = pair_left.gate_top
    canvas.box("li", bar[0], bar[1], pair_right.gate_top[2], bar[3])
    diode = reference.sd[0]
    canvas.box("li", diode[0], diode[3] - 0.1, diode[2], bar[1] + 0.1)

    for device, nets in ((pair_left, ("iref_driver", "vss", "iref_ota")),
                         (k_left, ("vp_mirror", "src", "vp_mirror")),
                         (reference, (None, "vss")),
                         (k_right, ("vp_mirror", "src", "vp_mirror")),
                         (pair_right, ("iref_ota", "vss", "iref_driver"))):
        for strip, net in zip(device.sd, nets):
            if net == "vss":
                contact(canvas, strip)
                canvas.box("met1", strip[0] - 0.03, 0.45, strip[2] + 0.03, strip[3])
            elif net is not None:
                drop(strip, net)
    bus("iref_driver", 0.0, x_of(pair_right.sd[2]))
    bus("iref_ota", 0.0, x_of(pair_right.sd[0]))
    bus("vp_mirror", x_of(k_left.sd[0]), x_of(k_right.sd[2]))
    bus("src", x_of(k_left.sd[1]), RESISTOR_X + RESISTOR_PITCH + 0.175)
    edge_pin(canvas, pins, "iref_driver", 0.16, BUS["iref_driver"])
    edge_pin(canvas, pins, "iref_ota", 0.16, BUS["iref_ota"])

    vn_x = x_of(reference.gate_top)
    riser(canvas, vn_x, middle(bar)[1], BUS["vn_mirror"])
    bus("vn_mirror", 5.86, vn_x)

    # substrate tap under the start-up devices, tied by li to their sources
    tap_strip = tap(canvas, "p", 1.2, 16.0, 25.5, 16.45)
    tap_top = tap_strip[3]
    via(canvas, 1.4, middle(tap_strip)[1], "li", "met1")
    canvas.box("met1", SPINE_X - 0.2, 16.08, 1.55, 16.37)

    # start-up and power-down nmos
    def startup(x, w, l, nf=1):
        return mos(canvas, "n", x, STARTUP_TOP - w, w, l, nf, "t")

    sense = startup(1.2, 5, 1, 8)
    off_n = startup(12.6, 1, 0.5)
    kick = startup(14.5, 1, 1)
    kick_en = startup(16.8, 1, 1)
    hold_n = startup(19.1, 1, 0.5)
    set_b = startup(20.9, 0.42, 4)
    cap_start = mos(canvas, "n", 21.5, 18.2, 2, 2, 1, "t")
    strap_y = middle(sense.gate_top)[1]

    for k, strip in enumerate(sense.sd):
        if k % 2 == 0:
            to_tap(strip, tap_top)
        else:
            drop(strip, "start_b")
    for strip in (off_n.sd[0], hold_n.sd[0], set_b.sd[0], *cap_start.sd):
        to_tap(strip, tap_top)
    drop(off_n.sd[1], "vn")
    drop(kick.sd[0], "vp")
    drop(kick_en.sd[1], "vn")
    drop(hold_n.sd[1], "start")
    drop(set_b.sd[1], "start_b")
    canvas.box("li", kick.sd[1][0], kick.sd[1][1], kick_en.sd[0][2], kick.sd[1][3])

    # start-up gates
    # Mhold_n's strap reaches left over its source, because its 0.5 um gate leaves no room
    # for a via beside the drain riser.
    riser(canvas, 13.0, strap_y, BUS["en_b"])
    riser(canvas, x_of(kick.gate_top), strap_y, BUS["start_b"])
    riser(canvas, x_of(kick_en.gate_top), strap_y, BUS["en"])
    strap = hold_n.gate_top
    canvas.box("li", 18.8, strap[1], strap[2], strap[3])
    riser(canvas, 18.9, strap_y, BUS["start_b"])
    start_x = 23.0
    via(canvas, start_x, middle(cap_start.gate_top)[1], "li", "met1")
    via(canvas, start_x, strap_y, "li", "met1")
    wire(canvas, "met1", [(start_x, middle(cap_start.gate_top)[1]), (start_x, BUS["start"])], 0.17)
    via(canvas, start_x, BUS["start"], "met1", "met2")

    # vn and vp from the mirror row up through the sense device, over its gates
    for x, low_net, high_net in ((5.86, "vn_mirror", "vn"), (8.44, "vp_mirror", "vp")):
        via(canvas, x, BUS[low_net], "met1", "met2")
        wire(canvas, "met1", [(x, BUS[low_net]), (x, BUS[high_net])], 0.17)
        via(canvas, x, BUS[high_net], "met1", "met2")
    via(canvas, 5.86, strap_y, "li", "met1")

    # pmos well with a tap column at each side
    canvas.box("nwell", 0.87, 26.9, 25.38, 43.6)
    left_column = tap(canvas, "n", 1.2, PMOS_Y, 1.65, 43.0)
    right_column = tap(canvas, "n", 24.6, PMOS_Y, 25.05, 43.0)
    for column in (left_column, right_column):
        via(canvas, x_of(column), BUS["vdd"], "li", "met2")

    # pmos mirror, sink1 and ref beside mir and sink2, gates on vp
    sink_ref = mos(canvas, "p", 2.5, PMOS_Y, 2, 4, 2, "b")
    mir_sink = mos(canvas, "p", 12.2, PMOS_Y, 2, 4, 2, "b")
    bar = sink_ref.gate_bottom
    canvas.box("li", bar[0], bar[1], mir_sink.gate_bottom[2], bar[3])
    diode = sink_ref.sd[2]
    canvas.box("li", diode[0], bar[1], diode[2], diode[1] + 0.1)
    drop(sink_ref.sd[0], "iref_sink")
    drop(sink_ref.sd[1], "vdd")
    drop(sink_ref.sd[2], "vp")
    drop(mir_sink.sd[0], "vn")
    drop(mir_sink.sd[1], "vdd")
    drop(mir_sink.sd[2], "iref_sink")

    # power-down and latch clear, both on en
    switches = mos(canvas, "p", 22.0, PMOS_Y, 1, 0.5, 2, "b")
    drop(switches.sd[0], "vp")
    drop(switches.sd[1], "vdd")
    drop(switches.sd[2], "start_b")
    riser(canvas, x_of(switches.sd[1]), middle(switches.gate_bottom)[1], BUS["en"])

    # hold stacks, one long device a row, in series from row to row at alternate ends
    rows = [mos(canvas, "p", HOLD_X, HOLD_Y + k * HOLD_PITCH, 0.42, 20, 1, "t") for k in range(5)]
    hold_off = mos(canvas, "p", HOLD_X, HOLD_Y + 5 * HOLD_PITCH, 0.42, 0.5, 1, "t")
    p3, p2, p1, b1, b2 = rows

    def jumper(lower, upper):
        for strip in (lower, upper):
            canvas.cuts("mcon", *strip)
        canvas.box("met1", lower[0] - 0.03, lower[1], lower[2] + 0.03, upper[3])

    jumper(p3.sd[1], p2.sd[1])
    jumper(p2.sd[0], p1.sd[0])
    jumper(b1.sd[1], b2.sd[1])
    jumper(b2.sd[0], hold_off.sd[0])
    for strip, column in ((p1.sd[1], right_column), (b1.sd[0], left_column)):
        canvas.box("li", min(strip[0], column[2]), strip[1], max(strip[2], column[0]), strip[3])

    # start from Mhold_b_off's gate down to its bus, past Mhold_p3's drain
    start_x = 3.74
    via(canvas, start_x, middle(hold_off.gate_top)[1], "li", "met1")
    wire(canvas, "met1", [(start_x, middle(hold_off.gate_top)[1]), (start_x, BUS["start"])], 0.17)
    via(canvas, start_x, BUS["start"], "met1", "met2")
    drain = p3.sd[0]
    canvas.cuts("mcon", *drain)
    canvas.box("met1", drain[0] - 0.03, drain[1], start_x, drain[3])

    # start_b to the p stack's gates and Mhold_b_off's drain
    gate_x = 9.0
    for row in (p3, p2, p1):
        via(canvas, gate_x, middle(row.gate_top)[1], "li", "met1")
    wire(canvas, "met1", [(gate_x, middle(p1.gate_top)[1]), (gate_x, BUS["start_b"])], 0.17)
    via(canvas, gate_x, BUS["start_b"], "met1", "met2")
    drop(hold_off.sd[1], "start_b")

    # b stack gates to vss
    gate_x = 6.0
    b1_y, b2_y = middle(b1.gate_top)[1], middle(b2.gate_top)[1]
    via(canvas, gate_x, b2_y, "li", "met1")
    wire(canvas, "met1", [(gate_x, b1_y), (gate_x, b2_y)], 0.17)
    via(canvas, gate_x, b1_y, "li", "met2")
    wire(canvas, "met2", [(SPINE_X, b1_y), (gate_x, b1_y)], 0.3)
    via(canvas, SPINE_X, b1_y, "met1", "met2")

    # channel buses and the left edge ports
    bus("start", 3.74, 23.0)
    bus("start_b", x_of(sense.sd[1]), x_of(set_b.sd[1]))
    bus("vn", 5.86, x_of(kick_en.sd[1]))
    bus("vp", 8.44, x_of(switches.sd[0]))
    bus("en", 0.0, x_of(switches.sd[1]))
    bus("en_b", 0.0, 13.0)
    bus("iref_sink", 0.0, x_of(mir_sink.sd[2]))
    bus("vdd", 0.0, x_of(right_column))
    for name in ("en", "en_b", "iref_sink", "vdd"):
        edge_pin(canvas, pins, name, 0.16, BUS[name])

    # Rset between two dummies, all three the same length
    strips = [res_high_po(canvas, RESISTOR_X + k * RESISTOR_PITCH, RESISTOR_Y, RSET_LENGTH)
              for k in range(3)]
    (dummy_left, _), (rset_low, rset_high), (dummy_right, _) = strips
    head_y = RESISTOR_Y + 1.0
    x = x_of(dummy_left)
    via(canvas, x, head_y, "li", "met1")
    wire(canvas, "met1", [(x, head_y), (x, 0.7)], 0.17)
    x = x_of(rset_low)
    via(canvas, x, head_y, "li", "met2")
    wire(canvas, "met2", [(x, head_y), (x, BUS["src"])], 0.3)
    x = x_of(dummy_right)
    via(canvas, x, head_y, "li", "met1")
    wire(canvas, "met1", [(x, head_y), (RIGHT_SPINE_X, head_y)], 0.17)

    # upper heads joined on li to the right spine
    top_y = rset_high[3] - 0.5
    canvas.box("li", RESISTOR_X, top_y - 0.2, RESISTOR_X + 2 * RESISTOR_PITCH + 0.35, top_y + 0.2)
    x = RESISTOR_X + 2 * RESISTOR_PITCH + 0.175
    via(canvas, x, top_y, "li", "met1")
    wire(canvas, "met1", [(x, top_y), (RIGHT_SPINE_X, top_y)], 0.17)
    canvas.box("met1", RIGHT_SPINE_X - 0.2, 0.45, RIGHT_SPINE_X + 0.2, top_y + 0.2)

    outline(canvas, width, height)
    return canvas, pins


if __name__ == "__main__":
    main(draw_bias)
