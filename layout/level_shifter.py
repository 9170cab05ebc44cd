"""Layout of the level shifter. Run with $PYTHON_EXE: python layout/level_shifter.py OUT_FOLDER"""

from draw import Canvas, main, middle, mos, outline, tap, via, wire

SHIFTER_WIDTH = 13.55
SHIFTER_HEIGHT = 15.0

# Columns from the left edge: vddl well with the input PMOS, the input NMOS, the substrate tap,
# the NMOS of the latch and the buffers, then the vdd well. Both wells run the full height, so
# that shifters stacked at the 15 um pitch share them.
VDDL_WELL = (1.0, 3.46)
VDDL_TAP_X = 1.33
INPUT_P_X = 2.05
INPUT_N_X = 3.85
SUBSTRATE_TAP_X = 5.8
NMOS_X = 6.62
VDD_WELL = (8.55, 12.51)
PMOS_X = 8.88
VDD_TAP_X = 11.73
TAP_WIDTH = 0.45

# The latch is a mirror image about the middle of the cell: node_a, its pull-down and its
# buffer above, node_b and its own below.
AXIS = SHIFTER_HEIGHT / 2
OUT_Y = 0.985
INPUT_Y = 8.0       # middle of the input inverter
IN_Y = 7.015        # in along met1 to the lower latch gate
IN_B_Y = 7.985      # in_b along met1 to the upper latch gate
NODE_X = 8.54       # node_a and node_b run up and down between the NMOS and the PMOS


def mirrored(y, height):
    """The bottom of a diffusion of this height mirrored about the axis."""
    return 2 * AXIS - y - height


def join(canvas, left, right):
    """li from one contact strip across to the next, over the height that both share."""
    canvas.box("li", left[2], max(left[1], right[1]), right[0], min(left[3], right[3]))


def draw_level_shifter(layout):
    canvas = Canvas(layout, "level_shifter")
    pins = {}
    width, height = SHIFTER_WIDTH, SHIFTER_HEIGHT

    # wells, full height
    canvas.box("nwell", VDDL_WELL[0], 0.0, VDDL_WELL[1], height)
    canvas.box("nwell", VDD_WELL[0], 0.0, VDD_WELL[1], height)

    # latch and buffers, lower half
    out_n = mos(canvas, "n", NMOS_X, OUT_Y - 0.25, 0.5, 1, 1, "t")
    down_b = mos(canvas, "n", NMOS_X, 4.5, 2, 1, 1, "t")
    out_p = mos(canvas, "p", PMOS_X, OUT_Y - 0.5, 1, 0.5, 1, "t")
    up_b = mos(canvas, "p", PMOS_X, 5.28, 0.42, 2, 1, "t")

    # and their mirror images above
    outb_n = mos(canvas, "n", NMOS_X, mirrored(OUT_Y - 0.25, 0.5), 0.5, 1, 1, "b")
    down_a = mos(canvas, "n", NMOS_X, mirrored(4.5, 2), 2, 1, 1, "b")
    outb_p = mos(canvas, "p", PMOS_X, mirrored(OUT_Y - 0.5, 1), 1, 0.5, 1, "b")
    up_a = mos(canvas, "p", PMOS_X, mirrored(5.28, 0.42), 0.42, 2, 1, "b")

    # input inverter, gates strapped below
    input_p = mos(canvas, "p", INPUT_P_X, INPUT_Y - 0.5, 1, 0.5, 1, "b")
    input_n = mos(canvas, "n", INPUT_N_X, INPUT_Y - 0.25, 0.5, 1, 1, "b")

    # taps
    vddl_tap = tap(canvas, "n", VDDL_TAP_X, INPUT_Y - 0.5, VDDL_TAP_X + TAP_WIDTH, INPUT_Y + 0.5)
    substrate = tap(canvas, "p", SUBSTRATE_TAP_X, 0.735, SUBSTRATE_TAP_X + TAP_WIDTH, height - 0.735)
    vdd_tap = tap(canvas, "n", VDD_TAP_X, 0.485, VDD_TAP_X + TAP_WIDTH, height - 0.485)

    # sources onto the taps
    for device in (out_n, down_b, outb_n, down_a):
        join(canvas, substrate, device.sd[0])
    join(canvas, input_n.sd[1], substrate)
    for device in (out_p, up_b, outb_p, up_a):
        join(canvas, device.sd[1], vdd_tap)
    join(canvas, vddl_tap, input_p.sd[0])

    # drains: node_b, node_a, out and out_b
    for nmos, pmos in ((down_b, up_b), (down_a, up_a), (out_n, out_p), (outb_n, outb_p)):
        join(canvas, nmos.sd[1], pmos.sd[0])

    # node_b down to the out buffer and up to the gate of XMup_a, in li
    low = out_n.gate_top[1]
    canvas.box("li", NODE_X - 0.085, low, NODE_X + 0.085, up_a.gate_bottom[3])
    canvas.box("li", out_n.gate_top[2] - 0.1, low, out_p.gate_top[0] + 0.1, out_p.gate_top[3])
    canvas.box("li", NODE_X - 0.085, up_a.gate_bottom[1], up_a.gate_bottom[0] + 0.1, up_a.gate_bottom[3])

    # node_a up to the out_b buffer in li, and down to the gate of XMup_b in met1
    high = outb_n.gate_bottom[3]
    canvas.box("li", NODE_X - 0.085, up_a.sd[0][1], NODE_X + 0.085, high)
    canvas.box("li", outb_n.gate_bottom[2] - 0.1, outb_p.gate_bottom[1], outb_p.gate_bottom[0] + 0.1, high)
    cross_x = up_b.gate_top[2] - 0.22
    cross_y = up_a.diff[3] + 0.58
    strap_y = middle(up_b.gate_top)[1]
    via(canvas, NODE_X, cross_y, "li", "met1")
    via(canvas, cross_x, strap_y, "li", "met1")
    wire(canvas, "met1", [(NODE_X, cross_y), (cross_x, cross_y), (cross_x, strap_y)], 0.23)

    # input inverter: in and in_b
    gates = (input_p.gate_bottom, input_n.gate_bottom)
    canvas.box("li", gates[0][0], gates[0][1], gates[1][2], gates[1][3])
    join(canvas, input_p.sd[1], input_n.sd[0])
    in_x = (input_p.sd[1][2] + input_n.sd[0][0]) / 2
    latch_x = middle(down_b.gate_top)[0]
    for y in (IN_Y, IN_B_Y):
        via(canvas, in_x, y, "li", "met1")
        via(canvas, latch_x, y, "li", "met1")
    canvas.box("met1", 0.0, IN_Y - 0.115, latch_x, IN_Y + 0.115)
    wire(canvas, "met1", [(in_x, IN_B_Y), (latch_x, IN_B_Y)], 0.23)
    canvas.label("met1", "in", 0.1, IN_Y)
    pins["in"] = (0.1, IN_Y, "met1")

    # outputs to the right edge
    for name, y in (("out", OUT_Y), ("out_b", height - OUT_Y)):
        via(canvas, NODE_X, y, "li", "met1")
        canvas.box("met1", NODE_X - 0.145, y - 0.2, width, y + 0.2)
        canvas.label("met1", name, width - 0.1, y)
        pins[name] = (width - 0.1, y, "met1")

    # rails
    rails = {"vddl": middle(vddl_tap)[0], "vss": middle(substrate)[0], "vdd": middle(vdd_tap)[0]}
    for name, x in rails.items():
        canvas.box("met2", x - 0.2, 0.0, x + 0.2, height)
        canvas.label("met2", name, x, 0.1)
        pins[name] = (x, 0.1, "met2")
    via(canvas, rails["vddl"], INPUT_Y, "li", "met2")
    for y in (2.5, 5.0, 10.0, 12.5):
        via(canvas, rails["vss"], y, "li", "met2")
    for y in (3.0, 5.5, 9.5, 12.0):
        via(canvas, rails["vdd"], y, "li", "met2")

    outline(canvas, width, height)
    return canvas, pins


if __name__ == "__main__":
    main(draw_level_shifter)
