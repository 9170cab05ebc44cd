"""Layout of the OTA. Run with $PYTHON_EXE: python layout/ota.py OUT_FOLDER"""

from draw import Canvas, contact, main, middle, mim, mos, res_high_po, tap, via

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


if __name__ == "__main__":
    main(draw_ota)
