"""Layout of the RDR line driver. Run with $PYTHON_EXE: python layout/rdr_driver.py OUT_FOLDER"""

from draw import Canvas, main, middle, mos, outline, tap, via, wire

RDR_WIDTH = 7.55
RDR_HEIGHT = 15.0

# Columns from the left edge: substrate tap, the pull-down stack, the vrdrh well with both
# pull-ups, and 1.5 um with nothing but the row lines, where the pixel abuts.
SUBSTRATE_TAP_X = 0.5
STACK_X = 1.32
WELL = (3.55, 6.01)
PULL_UP_X = 3.88
WELL_TAP_X = 5.23
TAP_WIDTH = 0.45

# Row lines as the pixel has them. The met1 track of vrst at y 10.485 stays free, because the
# row slice runs vrst across this cell to the pixel.
SEL_Y = 0.985
LINE_Y = 14.5
DEVICE_Y = 1.5      # bottom of the stack, whose sel gate is strapped on the sel line
RDR_X = 3.4         # the rdr rail, between the stack and the well


def draw_rdr_driver(layout):
    canvas = Canvas(layout, "rdr_driver")
    pins = {}
    width, height = RDR_WIDTH, RDR_HEIGHT

    canvas.box("nwell", WELL[0], 0.0, WELL[1], height)

    # pull-down stack: vrdrl, rdr gate, stack, sel gate, line
    stack = mos(canvas, "n", STACK_X, DEVICE_Y, 4, 0.5, 2, "tb")
    vrdrl_strip, _, line_strip = stack.sd

    # pull-ups, sel below rdr, line on the left strips
    up_sel = mos(canvas, "p", PULL_UP_X, DEVICE_Y, 1, 0.5, 1, "b")
    up_rdr = mos(canvas, "p", PULL_UP_X, DEVICE_Y + 3, 1, 0.5, 1, "t")

    substrate = tap(canvas, "p", SUBSTRATE_TAP_X, DEVICE_Y, SUBSTRATE_TAP_X + TAP_WIDTH, DEVICE_Y + 4)
    well_tap = tap(canvas, "n", WELL_TAP_X, DEVICE_Y, WELL_TAP_X + TAP_WIDTH, DEVICE_Y + 4)

    # line, vrdrh and the gates in li
    for device in (up_sel, up_rdr):
        left, right = device.sd
        canvas.box("li", line_strip[2], left[1], left[0], left[3])
        canvas.box("li", right[2], right[1], well_tap[0], right[3])
    sel_strap, rdr_strap = stack.gate_bottom, stack.gate_top
    canvas.box("li", sel_strap[0], sel_strap[1], up_sel.gate_bottom[2], sel_strap[3])
    canvas.box("li", rdr_strap[0], rdr_strap[1], up_rdr.gate_top[2], rdr_strap[3])

    # sel along met1 from edge to edge
    canvas.box("met1", 0.0, SEL_Y - 0.2, width, SEL_Y + 0.2)
    for strap in (sel_strap, up_sel.gate_bottom):
        via(canvas, middle(strap)[0], SEL_Y, "li", "met1")
    canvas.label("met1", "sel", 0.1, SEL_Y)
    pins["sel"] = (0.1, SEL_Y, "met1")

    # line up on met2 past the vrst track, then along met1 to the right edge
    line_x = middle(up_rdr.sd[0])[0]
    via(canvas, line_x, middle(up_rdr.sd[0])[1], "li", "met2")
    wire(canvas, "met2", [(line_x, middle(up_rdr.sd[0])[1]), (line_x, LINE_Y)], 0.3)
    via(canvas, line_x, LINE_Y, "met1", "met2")
    canvas.box("met1", line_x - 0.16, LINE_Y - 0.2, width, LINE_Y + 0.2)
    canvas.label("met1", "line", width - 0.1, LINE_Y)
    pins["line"] = (width - 0.1, LINE_Y, "met1")

    # rails
    rails = {"vss": middle(substrate)[0], "vrdrl": middle(vrdrl_strip)[0], "rdr": RDR_X,
             "vrdrh": middle(well_tap)[0]}
    for name, x in rails.items():
        canvas.box("met2", x - 0.2, 0.0, x + 0.2, height)
        canvas.label("met2", name, x, 0.1)
        pins[name] = (x, 0.1, "met2")
    for y in (2.0, 4.0):
        via(canvas, rails["vss"], y, "li", "met2")
        via(canvas, rails["vrdrh"], y, "li", "met2")
    for y in (2.5, 3.5, 4.5):
        via(canvas, rails["vrdrl"], y, "li", "met2")
    via(canvas, RDR_X, middle(rdr_strap)[1], "li", "met2")

    outline(canvas, width, height)
    return canvas, pins


if __name__ == "__main__":
    main(draw_rdr_driver)
