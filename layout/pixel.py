"""Layout of one pixel. Run with $PYTHON_EXE: python layout/pixel.py OUT_FOLDER"""

from draw import Canvas, main, mos, tap, via, wire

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


if __name__ == "__main__":
    main(draw_pixel)
