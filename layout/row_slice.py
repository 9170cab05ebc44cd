"""Layout of one row slice of the driver strip. Run with $PYTHON_EXE: python layout/row_slice.py OUT_FOLDER"""

from draw import Canvas, main, outline, via, wire
from level_shifter import SHIFTER_HEIGHT, SHIFTER_WIDTH, draw_level_shifter
from rdr_driver import RDR_WIDTH, draw_rdr_driver

SLICE_WIDTH = SHIFTER_WIDTH + RDR_WIDTH
SLICE_HEIGHT = SHIFTER_HEIGHT

# vrst has its rail in the shifter's right margin, clear of the vdd well, and reaches the pixel
# along the met1 track that the RDR driver keeps free.
VRST_X = 12.9
VRST_Y = 10.485
VSS_STRAP_Y = 4.0


def draw_row_slice(layout):
    canvas = Canvas(layout, "row_slice")
    shifter, shifter_pins = draw_level_shifter(layout)
    driver, driver_pins = draw_rdr_driver(layout)

    # The shifter's out line meets the driver's sel line at the boundary, on y 0.985 as the
    # pixel's sel row line.
    canvas.place(shifter, 0.0, 0.0)
    canvas.place(driver, SHIFTER_WIDTH, 0.0)

    def driver_x(name):
        return SHIFTER_WIDTH + driver_pins[name][0]

    # vrst
    canvas.box("met2", VRST_X - 0.2, 0.0, VRST_X + 0.2, SLICE_HEIGHT)
    via(canvas, VRST_X, VRST_Y, "met1", "met2")
    canvas.box("met1", VRST_X - 0.16, VRST_Y - 0.2, SLICE_WIDTH, VRST_Y + 0.2)

    # the two vss rails joined under the vdd rail
    vss_x = shifter_pins["vss"][0]
    via(canvas, vss_x, VSS_STRAP_Y, "met1", "met2")
    wire(canvas, "met1", [(vss_x, VSS_STRAP_Y), (driver_x("vss"), VSS_STRAP_Y)], 0.3)

    # ports
    pins = {"sel": (0.1, shifter_pins["in"][1], "met1"),
            "sel_h": (SLICE_WIDTH - 0.1, driver_pins["sel"][1], "met1"),
            "line": (SLICE_WIDTH - 0.1, driver_pins["line"][1], "met1"),
            "vrst": (VRST_X, 0.1, "met2"),
            "rdr_h": (driver_x("rdr"), 0.1, "met2")}
    for name in ("vddl", "vdd", "vss"):
        pins[name] = (shifter_pins[name][0], 0.1, "met2")
    for name in ("vrdrh", "vrdrl"):
        pins[name] = (driver_x(name), 0.1, "met2")
    for name, (x, y, layer) in pins.items():
        canvas.label(layer, name, x, y)
    canvas.label("met2", "vss", driver_x("vss"), 0.1)

    outline(canvas, SLICE_WIDTH, SLICE_HEIGHT)
    return canvas, pins


if __name__ == "__main__":
    main(draw_row_slice)
