"""Layout of the out driver. Run with $PYTHON_EXE: python layout/driver.py OUT_FOLDER"""

from draw import (Canvas, contact, edge_pin, main, middle, mim, mos, outline, res_high_po, tap, via,
                  wire)

DRIVER_WIDTH = 43.4
DRIVER_HEIGHT = 22.0

PITCH = 1.29         # finger pitch of an l = 1 device
ROW_X = 5.3          # left end of the xtop row
POWER_DOWN_X = 16.8  # left end of the en inverter, right of the bottom pair


def draw_driver(layout):
    canvas = Canvas(layout, "driver")
    pins = {}
    width, height = DRIVER_WIDTH, DRIVER_HEIGHT

    def x_of(strip):
        return middle(strip)[0]

    # substrate rail
    contact(canvas, tap(canvas, "p", 0.4, 0.3, width - 0.4, 0.75))
    via(canvas, 0.6, 0.525, "met1", "met2")
    canvas.box("met2", 0.0, 0.365, 0.76, 0.685)
    edge_pin(canvas, pins, "vss", 0.16, 0.525)

    # vdd well and its taps
    canvas.box("nwell", 0.6, 6.4, 18.9, 21.55)
    # The three taps abut. Their li and met1 are joined at the corners, where tap() and
    # contact() leave them 0.08 apart.
    spine = contact(canvas, tap(canvas, "n", 1.0, 6.75, 1.45, 21.2))
    top_tap = contact(canvas, tap(canvas, "n", 1.45, 20.75, 18.5, 21.2))
    tap(canvas, "n", 1.45, 6.75, POWER_DOWN_X + 0.5, 7.2)
    canvas.box("li", 1.04, 20.79, 1.6, 21.16)
    canvas.box("met1", spine[0], 20.76, 1.6, 21.19)
    canvas.box("li", 1.04, 6.79, 1.6, 7.16)

    # xtop row: ref_top, feed, src and tail on one gate
    # Sources are the even strips. The odd ones are xtop, feed, pg and tail twice.
    row = mos(canvas, "p", ROW_X, 16.3, 4, 1, 10, "b")
    strips = row.sd
    for k, strip in enumerate(strips):
        contact(canvas, strip)
        if k % 2 == 0:
            canvas.box("met1", x_of(strip) - 0.115, strip[1], x_of(strip) + 0.115, top_tap[3])
    xtop_strip = strips[1]
    canvas.box("li", xtop_strip[0], row.gate_bottom[1], xtop_strip[2], xtop_strip[1] + 0.1)

    # cascodes on ibias, each under the drain it takes its source from
    cascode_y = 13.2
    reference = mos(canvas, "p", ROW_X, cascode_y, 2, 1, 1, "b")
    feed = mos(canvas, "p", ROW_X + 2 * PITCH, cascode_y, 2, 1, 1, "b")
    floating = mos(canvas, "p", ROW_X + 4 * PITCH, cascode_y, 1, 1, 1, "b")
    for device, drain in ((reference, 1), (feed, 3), (floating, 5)):
        source = contact(canvas, device.sd[1])
        canvas.box("met1", source[0], source[1], source[2], strips[drain][3])
    for device in (feed, floating):
        contact(canvas, device.sd[0])
    ibias_strip = reference.sd[0]
    strap_low, strap_high = reference.gate_bottom[1], reference.gate_bottom[3]
    canvas.box("li", ibias_strip[0], strap_low, floating.gate_bottom[2], strap_high)
    canvas.box("li", ibias_strip[0], strap_low, ibias_strip[2], ibias_strip[1] + 0.1)

    # enable switches
    enable_ref = mos(canvas, "p", 3.51, cascode_y, 0.42, 0.5, 1, "b")
    enable_pg = mos(canvas, "p", x_of(strips[8]) - 0.935, cascode_y, 0.42, 0.5, 1, "b")
    drain = enable_ref.sd[1]
    canvas.box("li", drain[0], drain[3] - 0.1, drain[2], row.gate_bottom[3])
    canvas.box("li", drain[0], row.gate_bottom[1], row.gate_bottom[0], row.gate_bottom[3])
    canvas.box("li", 1.3, 13.325, enable_ref.sd[0][2], 13.495)
    canvas.box("li", floating.sd[1][0], 13.325, enable_pg.sd[0][2], 13.495)
    source = contact(canvas, enable_pg.sd[1])
    canvas.box("met1", source[0], source[1], source[2], strips[8][3])

    # output pmos
    output_p = mos(canvas, "p", ROW_X + PITCH / 2, 7.5, 4, 1, 6, "t")
    for k, strip in enumerate(output_p.sd):
        contact(canvas, strip)
        if k % 2 == 0:
            via(canvas, x_of(strip), 8.3, "met1", "met2")
        else:
            via(canvas, x_of(strip), 10.8, "met1", "met3")
    canvas.box("met2", 0.0, 8.15, x_of(output_p.sd[6]) + 0.16, 8.45)
    via(canvas, 1.225, 8.3, "met1", "met2")
    edge_pin(canvas, pins, "vdd", 0.16, 8.3)

    # ibias and en to the left edge
    x = x_of(ibias_strip)
    y = middle(reference.gate_bottom)[1]
    via(canvas, x, y, "li", "met2")
    canvas.box("met2", 0.0, y - 0.15, x + 0.16, y + 0.15)
    edge_pin(canvas, pins, "ibias", 0.16, y)
    for device in (enable_ref, enable_pg):
        x = middle(device.gate_bottom)[0]
        via(canvas, x, y, "li", "met1")
        wire(canvas, "met1", [(x, y), (x, 11.9)], 0.17)
        via(canvas, x, 11.9, "met1", "met2")
    canvas.box("met2", 0.0, 11.75, middle(enable_pg.gate_bottom)[0], 12.05)
    edge_pin(canvas, pins, "en", 0.16, 11.9)

    # nmos bias and output, top-aligned under the well
    nmos_top = 5.35
    output_n = mos(canvas, "n", 1.2, nmos_top - 3, 3, 1, 4, "t")
    stack_ref = mos(canvas, "n", ROW_X + 2 * PITCH, nmos_top - 2, 2, 1, 1, "t")
    floating_n = mos(canvas, "n", ROW_X + 4 * PITCH, nmos_top - 1, 1, 1, 1, "t")
    bottom = mos(canvas, "n", 13.04, nmos_top - 4, 4, 1, 2, "t")
    for device in (output_n, stack_ref, floating_n, bottom):
        for strip in device.sd:
            contact(canvas, strip)
    for device, sources in ((output_n, (0, 2, 4)), (bottom, (1,))):
        for k in sources:
            strip = device.sd[k]
            canvas.box("met1", x_of(strip) - 0.115, 0.31, x_of(strip) + 0.115, strip[3])

    # nstack, ng and pg come down between the output pmos fingers
    for upper, lower in ((feed.sd[0], stack_ref.sd[0]), (floating.sd[0], floating_n.sd[0]),
                         (floating.sd[1], floating_n.sd[1])):
        canvas.box("met1", upper[0] - 0.03, lower[1], upper[2] + 0.03, upper[3])
    x = x_of(floating.sd[1])
    via(canvas, x, middle(output_p.gate_top)[1], "li", "met1")

    # nstack strap, diode on the stack reference
    strap = stack_ref.gate_top
    nstack = stack_ref.sd[0]
    canvas.box("li", nstack[0], strap[1], floating_n.gate_top[2], strap[3])
    canvas.box("li", nstack[0], nstack[3] - 0.1, nstack[2], strap[3])

    # nbot, diode on the right finger of the bottom pair
    nbot = bottom.sd[2]
    canvas.box("li", bottom.gate_top[0], bottom.gate_top[1], nbot[2], bottom.gate_top[3])
    canvas.box("li", nbot[0], nbot[3] - 0.1, nbot[2], bottom.gate_top[3])
    for strip in (stack_ref.sd[1], nbot):
        via(canvas, x_of(strip), 4.0, "met1", "met2")
    canvas.box("met2", x_of(stack_ref.sd[1]) - 0.16, 3.85, x_of(nbot) + 0.16, 4.15)

    # ng across the bottom
    ng_x = 7.4
    gate = output_n.gate_top
    canvas.box("li", gate[0], gate[1], ng_x + 0.085, gate[3])
    via(canvas, ng_x, middle(gate)[1], "li", "met1")
    wire(canvas, "met1", [(ng_x, middle(gate)[1]), (ng_x, 2.5)], 0.17)
    source = floating_n.sd[0]
    canvas.box("met1", source[0] - 0.03, 2.35, source[2] + 0.03, source[3])
    for x in (ng_x, x_of(source), x_of(bottom.sd[0])):
        via(canvas, x, 2.5, "met1", "met2")
    canvas.box("met2", ng_x - 0.16, 2.35, x_of(bottom.sd[0]) + 0.16, 2.65)

    # power-down of the nmos side
    # The inverter's pmos sits in the corner of the vdd well on the bottom tap. The pull-downs
    # share their source and take en_b from a strap under them, next to the substrate rail.
    inverter_p = mos(canvas, "p", POWER_DOWN_X, 7.75, 0.42, 0.5)
    inverter_n = mos(canvas, "n", POWER_DOWN_X, 1.35, 0.42, 0.5)
    pull_down = mos(canvas, "n", POWER_DOWN_X + 1.75, 1.9, 0.42, 0.5, 2, "b")
    vdd_strip = inverter_p.sd[0]
    canvas.box("li", vdd_strip[0], 7.1, vdd_strip[2], vdd_strip[1] + 0.1)
    for strip in (inverter_n.sd[0], pull_down.sd[1]):
        contact(canvas, strip)
        canvas.box("met1", x_of(strip) - 0.115, 0.31, x_of(strip) + 0.115, strip[3])

    # en from the enable switches' bus, down past both gates
    en_x = POWER_DOWN_X - 0.6
    for device in (inverter_p, inverter_n):
        strap = device.gate_top
        canvas.box("li", en_x - 0.085, strap[1], strap[0], strap[3])
        via(canvas, en_x, middle(strap)[1], "li", "met1")
    wire(canvas, "met1", [(en_x, 11.9), (en_x, middle(inverter_n.gate_top)[1])], 0.17)
    via(canvas, en_x, 11.9, "met1", "met2")
    canvas.box("met2", middle(enable_pg.gate_bottom)[0], 11.75, en_x + 0.16, 12.05)

    # en_b
    for strip in (inverter_p.sd[1], inverter_n.sd[1]):
        contact(canvas, strip)
    x = x_of(inverter_n.sd[1])
    canvas.box("met1", x - 0.115, inverter_n.sd[1][1], x + 0.115, inverter_p.sd[1][3])
    canvas.box("li", inverter_n.sd[1][0], pull_down.gate_bottom[1], pull_down.gate_bottom[0],
               pull_down.gate_bottom[3])

    # pull-down drains onto the ng and nbot buses
    for k, y, bus_start in ((0, 2.5, x_of(bottom.sd[0])), (2, 4.0, x_of(nbot))):
        strip = pull_down.sd[k]
        x = x_of(strip)
        contact(canvas, strip)
        canvas.box("met1", x - 0.115, min(y, strip[1]), x + 0.115, max(y, strip[3]))
        via(canvas, x, y, "met1", "met2")
        canvas.box("met2", bus_start, y - 0.15, x + 0.16, y + 0.15)

    # out on met3, from the nmos drains up to the pmos drains and along the bottom to the caps
    out_x = x_of(output_n.sd[3])
    for k in (1, 3):
        via(canvas, x_of(output_n.sd[k]), 3.85, "met1", "met3")
    canvas.box("met3", x_of(output_n.sd[1]) - 0.25, 3.6, out_x + 0.25, 4.1)
    canvas.box("met3", out_x - 0.25, 0.8, out_x + 0.25, 11.05)
    canvas.box("met3", out_x - 0.25, 10.55, x_of(output_p.sd[5]) + 0.25, 11.05)
    canvas.box("met3", out_x, 0.8, 33.4, 1.3)

    # input pair, ABBA in its own well with the bulk on tail
    pair = mos(canvas, "p", 22.1, 18.7, 2, 1, 4, "tbbt")
    canvas.box("nwell", 21.0, 18.35, 27.9, 21.05)
    tail_tap = tap(canvas, "n", 21.35, 18.7, 21.8, 20.7)
    for strip in pair.sd:
        contact(canvas, strip)
    for strip in (pair.sd[1], pair.sd[3]):
        via(canvas, x_of(strip), 19.7, "met1", "met2")
    via(canvas, middle(tail_tap)[0], 19.7, "li", "met2")
    canvas.box("met2", middle(tail_tap)[0] - 0.16, 19.55, x_of(pair.sd[3]) + 0.16, 19.85)

    # tail from the xtop row
    for strip in (strips[7], strips[9]):
        via(canvas, x_of(strip), 17.3, "met1", "met2")
    wire(canvas, "met2", [(x_of(strips[7]), 17.3), (middle(tail_tap)[0], 17.3),
                          (middle(tail_tap)[0], 19.7)], 0.3)

    # nmos mirror, ABBA under the pair
    mirror = mos(canvas, "n", 22.1, 14.9, 2, 1, 4, "t")
    for strip in mirror.sd:
        contact(canvas, strip)
    d1 = mirror.sd[2]
    canvas.box("li", d1[0], d1[3] - 0.1, d1[2], mirror.gate_top[3])
    for k in (0, 2, 4):
        canvas.box("met1", mirror.sd[k][0] - 0.03, mirror.sd[k][1], mirror.sd[k][2] + 0.03, pair.sd[k][3])
    mirror_tap = contact(canvas, tap(canvas, "p", 23.0, 13.9, 27.7, 14.35))
    for k in (1, 3):
        strip = mirror.sd[k]
        canvas.box("met1", strip[0] - 0.03, mirror_tap[1], strip[2] + 0.03, strip[3])
    canvas.box("met1", 24.885, 0.31, 25.115, mirror_tap[3])

    # ng round the pair, to the left half and to Rz_n
    ng_left, ng_right = x_of(mirror.sd[0]), x_of(mirror.sd[4])
    for x in (ng_left, ng_right):
        via(canvas, x, 17.7, "met1", "met2")
    ng_drain = floating.sd[0]
    canvas.box("met1", ng_left - 0.115, 13.55, ng_left + 0.115, mirror.sd[0][1])
    via(canvas, ng_left, 13.7, "met1", "met2")
    via(canvas, x_of(ng_drain), 13.7, "met1", "met2")
    canvas.box("met2", x_of(ng_drain) - 0.16, 13.55, ng_left + 0.16, 13.85)

    # inp and inn to the top edge
    x, y = middle(pair.gate_top)
    via(canvas, x, y, "li", "met2")
    canvas.box("met2", x - 0.16, y, x + 0.16, height)
    edge_pin(canvas, pins, "inp", x, height - 0.16)
    inn_x = 28.4
    canvas.box("li", pair.gate_bottom[2], pair.gate_bottom[1], inn_x + 0.085, pair.gate_bottom[3])
    via(canvas, inn_x, middle(pair.gate_bottom)[1], "li", "met2")
    canvas.box("met2", inn_x - 0.16, middle(pair.gate_bottom)[1], inn_x + 0.16, height)
    edge_pin(canvas, pins, "inn", inn_x, height - 0.16)

    # Miller branches
    # Rz_n and Rz_p side by side, Cm_n under Cm_p on one bottom plate. Rz_n's lower head and
    # Rz_p's upper head meet their top plates on straight met4 runs, so the two branches are
    # mirror images about the middle of the cell.
    lower_n, upper_n = res_high_po(canvas, 29.6, 1.5, 16)
    lower_p, upper_p = res_high_po(canvas, 31.8, 1.5, 16)
    mim(canvas, 33.6, 1.6, 9, 9)
    mim(canvas, 33.6, 11.9, 9, 9)
    canvas.box("met3", 33.4, 0.8, 42.8, 21.1)
    rz_n_x, rz_p_x = middle(lower_n)[0], middle(lower_p)[0]
    for x, y in ((rz_n_x, 3.0), (rz_p_x, 20.3)):
        via(canvas, x, y, "li", "met4")
        canvas.box("met4", x - 0.25, y - 0.25, 34.2, y + 0.25)

    # ng and pg to the resistors' gate heads
    wire(canvas, "met2", [(ng_left, 17.7), (rz_n_x, 17.7), (rz_n_x, 20.3)], 0.3)
    via(canvas, rz_n_x, 20.3, "li", "met2")
    pg_x = x_of(floating.sd[1])
    via(canvas, pg_x, 9.5, "met1", "met2")
    wire(canvas, "met2", [(pg_x, 9.5), (30.875, 9.5), (30.875, 2.2), (rz_p_x, 2.2)], 0.3)
    via(canvas, rz_p_x, 2.2, "li", "met2")

    # out pin under Cm_n
    via(canvas, 35.0, 1.05, "met2", "met3")
    canvas.box("met2", 34.84, 0.0, 35.16, 1.05)
    edge_pin(canvas, pins, "out", 35.0, 0.16)

    outline(canvas, width, height)
    return canvas, pins


if __name__ == "__main__":
    main(draw_driver)
