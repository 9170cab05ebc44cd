"""Layout of the sampler. Run with $PYTHON_EXE: python layout/sampler.py OUT_FOLDER"""

from draw import Canvas, edge_pin, main, mim, mos, outline, riser, tap, via, vss_rail, wire

SAMPLER_WIDTH = 52.0
SAMPLER_HEIGHT = 38.5
LENGTH = 1.08      # diffusion length of a one-finger 0.5 um device


def draw_sampler(layout):
    canvas = Canvas(layout, "sampler")
    pins = {}
    width, height = SAMPLER_WIDTH, SAMPLER_HEIGHT
    nmos_top = 2.4      # NMOS diffusions are top-aligned, straps up
    pmos_bottom = 10.7  # PMOS diffusions are bottom-aligned, straps down
    nmos_strap = nmos_top + 0.515
    pmos_strap = pmos_bottom - 0.515

    # strobe buses, top to bottom
    # Every PMOS gate lands on a higher bus than the NMOS gate below it, so the two gate
    # risers of a column never meet. The dummies break that order and are offset instead.
    names = ["s1_b", "s2_b", "rs_b", "rr_b", "rz_b", "vrdrl", "rz", "rr", "rs", "s2", "s1"]
    bus = {name: 9.6 - 0.6 * k for k, name in enumerate(names)}

    # switches, left half and its mirror image
    for side in (0, 1):
        def at(x):
            return x if side == 0 else width - x

        def device(kind, x, w, gates):
            left = x if side == 0 else width - x - LENGTH
            y = nmos_top - w if kind == "n" else pmos_bottom
            mos(canvas, kind, left, y, w, 0.5, 1, gates)

        def strobe(x, y_from, net):
            riser(canvas, at(x), y_from, bus[net])

        signal, reference = ("s1", "rs") if side == 0 else ("s2", "rr")
        device("n", 20.12, 1.0, "t")
        device("p", 20.12, 1.0, "b")
        device("n", 21.7, 0.84, "t")
        device("p", 21.7, 0.84, "b")
        device("n", 24.08, 0.42, "t")
        device("p", 23.08, 0.42, "b")
        strobe(20.66, nmos_strap, signal)
        strobe(20.66, pmos_strap, signal + "_b")
        strobe(22.24, nmos_strap, reference)
        strobe(22.24, pmos_strap, reference + "_b")
        strobe(24.62, nmos_strap, reference + "_b")
        strobe(23.62, pmos_strap, reference)

        # sample node between S and R
        canvas.box("li", at(20.97), 1.9, at(21.93), 2.07)
        canvas.box("li", at(20.97), 11.03, at(21.93), 11.2)
        via(canvas, at(21.45), 1.985, "li", "met1")
        via(canvas, at(21.45), 11.115, "li", "met1")
        wire(canvas, "met1", [(at(21.45), 1.985), (at(21.45), 14.0)], 0.17)
        via(canvas, at(21.45), 14.0, "met1", "met4")
        canvas.box("met4", at(21.05), 13.75, at(21.85), 16.25)

        # column line
        via(canvas, at(20.265), 1.9, "li", "met1")
        via(canvas, at(20.265), 11.2, "li", "met1")
        wire(canvas, "met1", [(at(20.265), 1.9), (at(20.265), 13.2)], 0.17)
        via(canvas, at(20.265), 13.2, "met1", "met2")

        # ota_in across the rows
        # The riser runs midway between the two dummy gate risers, so that ota_in couples
        # equally to both phases of its readout switch.
        for x in (22.635, 23.225, 24.015):
            canvas.box("li", at(x - 0.085), 11.0, at(x + 0.085), 11.65)
        for x in (22.635, 24.225, 25.015):
            canvas.box("li", at(x - 0.085), 1.45, at(x + 0.085), 2.1)
        via(canvas, at(24.225), 2.19, "li", "met1")
        via(canvas, at(24.015), 10.91, "li", "met1")
        wire(canvas, "met1", [(at(24.12), 2.19), (at(24.12), 10.91)], 0.17)

        # sample capacitor and its bottom plate to vss
        mim(canvas, min(at(2.6), at(24.8)), 15.75, 22.2, 22.2)
        canvas.box("met3", at(2.4), 0.475, at(3.4), 15.75)
        via(canvas, at(2.9), 0.725, "met1", "met3")

    # input reset, on the centre line
    mos(canvas, "n", 25.46, nmos_top - 0.42, 0.42, 0.5, 1, "t")
    mos(canvas, "p", 25.46, pmos_bottom, 0.42, 0.5, 1, "b")
    for y_from, net in ((nmos_strap, "rz"), (pmos_strap, "rz_b")):
        riser(canvas, 26.0, y_from, bus[net])
    via(canvas, 26.395, 2.19, "li", "met1")
    via(canvas, 26.395, 10.91, "li", "met1")
    wire(canvas, "met1", [(26.395, 2.19), (26.395, 10.91)], 0.17)
    via(canvas, 26.395, bus["vrdrl"], "met1", "met2")

    # row implants
    # One implant box per row keeps the gaps between devices clear of the implant spacing rule.
    canvas.box("nsdm", 19.995, 1.275, 32.005, 2.525)
    canvas.box("psdm", 19.995, 10.575, 32.005, 11.825)

    # ota_in bars and output
    canvas.box("li", 25.52, 11.0, 25.69, 11.65)
    canvas.box("li", 25.52, 1.45, 25.69, 2.1)
    canvas.box("li", 22.55, 11.58, 29.45, 11.75)
    canvas.box("li", 22.55, 1.35, 29.45, 1.52)
    via(canvas, 26.0, 1.435, "li", "met2")
    wire(canvas, "met2", [(26.0, 1.435), (26.0, 0.15)], 0.3)
    edge_pin(canvas, pins, "ota_in", 26.0, 0.1)

    # strobe buses
    # The buses run the full width so that Cs and Cr see the same wiring below them.
    for name in names:
        canvas.box("met2", 0.0, bus[name] - 0.15, 51.7, bus[name] + 0.15)
        edge_pin(canvas, pins, name, 0.1, bus[name])

    # column line to the top edge
    wire(canvas, "met2", [(20.265, 13.2), (31.735, 13.2)], 0.3)
    wire(canvas, "met2", [(26.0, 13.2), (26.0, height - 0.15)], 0.3)
    edge_pin(canvas, pins, "col", 26.0, height - 0.1)

    # nwell and vdd
    canvas.box("nwell", 19.7, 9.9, 32.3, 13.05)
    tap(canvas, "n", 20.1, 12.2, 31.9, 12.65)
    for x in (23.0, 24.5, 26.0, 27.5, 29.0):
        via(canvas, x, 12.425, "li", "met2")
    canvas.box("met2", 0.0, 12.2, 51.7, 12.65)
    edge_pin(canvas, pins, "vdd", 0.1, 12.425)

    vss_rail(canvas, pins, 19.9, 32.1, 51.7)
    outline(canvas, width, height)
    return canvas, pins


if __name__ == "__main__":
    main(draw_sampler)
