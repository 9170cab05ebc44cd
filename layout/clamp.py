"""Layout of the clamp. Run with $PYTHON_EXE: python layout/clamp.py OUT_FOLDER"""

from draw import Canvas, edge_pin, main, mim, mos, outline, riser, tap, via, vss_rail, wire

CLAMP_WIDTH = 28.0
CLAMP_HEIGHT = 34.4


def draw_clamp(layout):
    canvas = Canvas(layout, "clamp")
    pins = {}
    width, height = CLAMP_WIDTH, CLAMP_HEIGHT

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


if __name__ == "__main__":
    main(draw_clamp)
