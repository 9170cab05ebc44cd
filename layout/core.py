"""Assembly of the core. Run with $PYTHON_EXE: python layout/core.py OUT_FOLDER"""

from clamp import CLAMP_HEIGHT, draw_clamp
from draw import Canvas, main, via, wire
from driver import DRIVER_HEIGHT, DRIVER_WIDTH, draw_driver
from ota import OTA_HEIGHT, OTA_WIDTH, draw_ota
from pixel import PIXEL_PITCH, draw_pixel
from sampler import SAMPLER_HEIGHT, SAMPLER_WIDTH, draw_sampler

CHANNEL = 6.0
GAP = 4.0

# Nets that more than one cell takes from the left edge run up the channel on met3, one
# track each, and are labelled at the track's foot.
TRACKS = {"vss": (0.5, 1.5), "vdd": (2.0, 3.0), "vrdrl": (3.5, 4.0), "en": (4.5, 5.0)}


class Placement:
    """The instances of the core by name, each with its pins and its origin."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.instances = {}

    def add(self, instance, drawn, x, y):
        cell, pins = drawn
        self.canvas.place(cell, x, y)
        self.instances[instance] = (pins, x, y)

    def pin(self, instance, name):
        pins, x, y = self.instances[instance]
        return (x + pins[name][0], y + pins[name][1])


def draw_core(layout):
    canvas = Canvas(layout, "core")
    pixel = draw_pixel(layout)
    sampler = draw_sampler(layout)
    ota = draw_ota(layout)
    clamp = draw_clamp(layout)
    driver = draw_driver(layout)

    # placement, out driver at the bottom and the pixel on top
    # Each input sits straight under the output that feeds it, except the clamp node, which
    # jogs over to the driver's input in the gap above the driver.
    ota_x = CHANNEL
    sampler_x = ota_x + ota[1]["inp"][0] - sampler[1]["ota_in"][0]
    clamp_x = ota_x + ota[1]["out"][0] - clamp[1]["drive"][0]
    pixel_x = sampler_x + sampler[1]["col"][0] - pixel[1]["col"][0]
    driver_y = 2.5
    clamp_y = driver_y + DRIVER_HEIGHT + GAP
    ota_y = clamp_y + CLAMP_HEIGHT + GAP
    sampler_y = ota_y + OTA_HEIGHT + GAP
    pixel_y = sampler_y + SAMPLER_HEIGHT + GAP
    width = sampler_x + SAMPLER_WIDTH
    height = pixel_y + PIXEL_PITCH
    placed = Placement(canvas)
    placed.add("driver", driver, CHANNEL, driver_y)
    placed.add("clamp", clamp, clamp_x, clamp_y)
    placed.add("ota", ota, ota_x, ota_y)
    placed.add("sampler", sampler, sampler_x, sampler_y)
    placed.add("pixel", pixel, pixel_x, pixel_y)
    pin = placed.pin

    # signal path
    col = pin("pixel", "col")
    wire(canvas, "met2", [(col[0], pixel_y + 0.2), pin("sampler", "col")], 0.4)
    wire(canvas, "met2", [pin("sampler", "ota_in"), pin("ota", "inp")], 0.3)
    wire(canvas, "met2", [pin("ota", "out"), pin("clamp", "drive")], 0.3)
    hold, driver_in = pin("clamp", "out"), pin("driver", "inp")
    middle_y = (clamp_y + driver_y + DRIVER_HEIGHT) / 2 + 0.5
    wire(canvas, "met2", [hold, (hold[0], middle_y), (driver_in[0], middle_y), driver_in], 0.3)
    out = pin("driver", "out")
    wire(canvas, "met2", [out, (out[0], 0.15)], 0.3)

    # unity-gain feedback round the right side of each amplifier
    for instance, x, y, size in (("ota", ota_x, ota_y, (OTA_WIDTH, OTA_HEIGHT)),
                                 ("driver", CHANNEL, driver_y, (DRIVER_WIDTH, DRIVER_HEIGHT))):
        output, inverting = pin(instance, "out"), pin(instance, "inn")
        right = x + size[0] + 1.4
        below, above = y - 1.5, y + size[1] + 1.5
        wire(canvas, "met2", [output, (output[0], below), (right, below), (right, above),
                              (inverting[0], above), inverting], 0.3)

    # channel tracks
    reach = {"vss": pixel_y - 1.5, "vdd": pixel_y - 2.5, "vrdrl": pin("sampler", "vrdrl")[1],
             "en": pin("ota", "en")[1]}
    for net, (left, right) in TRACKS.items():
        canvas.box("met3", left, 0.3, right, reach[net] + 0.25)
        canvas.label("met3", net, (left + right) / 2, 0.55)
    taps = [("sampler", "vss", "vss"), ("sampler", "vdd", "vdd"), ("sampler", "vrdrl", "vrdrl"),
            ("ota", "vss", "vss"), ("ota", "vdd", "vdd"), ("ota", "en", "en"),
            ("clamp", "vss", "vss"), ("clamp", "vdd", "vdd"), ("clamp", "vcl", "vrdrl"),
            ("driver", "vss", "vss"), ("driver", "vdd", "vdd"), ("driver", "en", "en")]
    for instance, name, net in taps:
        x, y = pin(instance, name)
        track = sum(TRACKS[net]) / 2
        via(canvas, track, y, "met2", "met3")
        wire(canvas, "met2", [(track, y), (x, y)], 0.3)

    # pixel supplies, brought down into the gap under the pixel
    # vss crosses over the end of the vdd track, so it runs higher
    for net, y in (("vss", pixel_y - 1.5), ("vdd", pixel_y - 2.5)):
        x = pixel_x + {"vss": 14.4, "vdd": 13.0}[net]
        wire(canvas, "met2", [(x, pixel_y + 0.2), (x, y)], 0.4)
        via(canvas, x, y, "met2", "met3")
        wire(canvas, "met3", [(sum(TRACKS[net]) / 2, y), (x, y)], 0.5)

    # left edge ports
    ports = [("sampler", name, name) for name in
             ("s1", "s2", "rs", "rr", "rz", "rz_b", "rr_b", "rs_b", "s2_b", "s1_b")]
    ports += [("ota", "ibias", "ibias"), ("clamp", "cl", "cl"), ("clamp", "cl_b", "cl_b"),
              ("driver", "ibias", "ibias_driver")]
    for instance, name, net in ports:
        x, y = pin(instance, name)
        wire(canvas, "met2", [(0.15, y), (x, y)], 0.3)
        canvas.label("met2", net, 0.15, y)
    # The row lines stop at the pixel's edge, where the column's row slice abuts it.
    for name in ("rdr", "vrst", "sel"):
        x, y = pin("pixel", name)
        canvas.label("met1", name, pixel_x + 0.2, y)

    # top and bottom ports
    canvas.label("met2", "col", col[0], height - 0.2)
    canvas.label("met1", "pd", *pin("pixel", "pd"))
    canvas.label("met2", "out", out[0], 0.15)

    canvas.box("hvi", 0, 0, width, height)
    canvas.box("boundary", 0, 0, width, height)
    return canvas


if __name__ == "__main__":
    main(draw_core)
