"""The hard macro: the column with the routed sequencer below it. Run with $PYTHON_EXE:
python layout/burstpixelcolumn.py OUT_FOLDER (SEQUENCER_GDS names another routed block)"""

import os
from pathlib import Path

import klayout.db as db

from column import BUS, LEFT, PIXEL_X, PIXEL_Y, ROWS, SWITCHES, draw_column, label_pins
from draw import Canvas, main, snap, tap, via, wire
from pixel import PIXEL_PITCH, draw_pixel

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER_GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "sequencer" / "base" / "6_final.gds"

# column outline, from layout/column.py
COLUMN_BOTTOM = -70.0
COLUMN_TOP = 390.7
COLUMN_RIGHT = 64.895

# The sequencer sits this far below the column's bottom edge (the bias), so that the 1.8 V wells
# keep clear of the thick-oxide marker and no logic comes within 20 um of a pixel or the sampler.
SEQUENCER_GAP = 26.0

# the column's logic inputs, carried up the channel left of the column
CHANNEL = SWITCHES + [f"sel{row}" for row in range(ROWS)]

# substrate tap ring round the sequencer
RING_GAP = 1.0
RING_WIDTH = 0.6

# the macro's edge beyond the ring, and the pd lines past the column's right edge
MARGIN = 2.5
RIGHT = COLUMN_RIGHT + 0.6

LOGIC_PINS = ["clk", "rst_n", "wake_req", "valid", "busy"]
SUPPLY_PINS = ["vdd", "vss", "vddl", "vrst", "vrdrh", "vrdrl"]


def sequencer_block(layout):
    """The routed sequencer copied into this layout, with its pins {name: box} and its met4
    stripes {net: [box]} in the block's own um."""
    source = db.Layout()
    source.read(os.environ.get("SEQUENCER_GDS", str(SEQUENCER_GDS)))
    top = source.top_cell()
    block = layout.create_cell("sequencer")
    block.copy_tree(top)

    pins = {}
    labels = {}
    stripes = []
    for index in source.layer_indexes():
        info = source.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault((info.layer, info.datatype), []).append(shape.dtext)
            elif (info.layer, info.datatype) == (71, 20):
                stripes.append(shape.dbbox())
    pin_boxes = [shape.dbbox() for shape in top.shapes(source.layer(69, 16)).each()]
    for text in labels.get((69, 5), []):
        inside = [box for box in pin_boxes if box.contains(db.DPoint(text.x, text.y))]
        if len(inside) != 1:
            raise ValueError(f"sequencer pin {text.string} has {len(inside)} met2 pin shapes")
        pins[text.string] = inside[0]

    # The power grid's stripes alternate between the two nets, and only one of each is labelled.
    stripes.sort(key=lambda box: box.left)
    nets = {}
    for text in labels.get((71, 5), []):
        for k, box in enumerate(stripes):
            if box.contains(db.DPoint(text.x, text.y)):
                nets[k % 2] = text.string
    if sorted(nets.values()) != ["VDD", "VSS"]:
        raise ValueError(f"sequencer stripes labelled {nets}, not VDD and VSS")
    grid = {"VDD": [], "VSS": []}
    for k, box in enumerate(stripes):
        grid[nets[k % 2]].append(box)
    return block, top.dbbox(), pins, grid


def draw_burstpixelcolumn(layout):
    canvas = Canvas(layout, "burstpixelcolumn")
    column, _ = draw_column(layout)
    canvas.place(column, 0.0, 0.0)
    pixel_pins = label_pins(layout, draw_pixel)
    block, outline, block_pins, grid = sequencer_block(layout)

    # sequencer placement
    # Its column pins come out of its top edge in channel order, and the channel must pass left of
    # the column, so the block's right-most channel pin sets its x.
    names = {name: name for name in SWITCHES}
    names.update({f"sel{row}": f"sel[{row}]" for row in range(ROWS)})
    channel_pins = [block_pins[names[name]] for name in CHANNEL]
    if [box.center().x for box in channel_pins] != sorted(box.center().x for box in channel_pins):
        raise ValueError("the sequencer's column pins are not in channel order")
    block_x = snap(LEFT - 2.0 - channel_pins[-1].center().x)
    block_y = snap(COLUMN_BOTTOM - SEQUENCER_GAP - outline.height())
    block_top = block_y + outline.top
    canvas.cell.insert(db.DCellInstArray(block.cell_index(), db.DCplxTrans(1, 0, False, block_x, block_y)))

    # tap ring
    ring_left = block_x + outline.left - RING_GAP - RING_WIDTH
    ring_right = block_x + outline.right + RING_GAP + RING_WIDTH
    ring_bottom = block_y + outline.bottom - RING_GAP - RING_WIDTH
    ring_top = block_top + RING_GAP + RING_WIDTH
    sides = [(ring_left, ring_bottom, ring_right, ring_bottom + RING_WIDTH),
             (ring_left, ring_top - RING_WIDTH, ring_right, ring_top),
             (ring_left, ring_bottom + RING_WIDTH, ring_left + RING_WIDTH, ring_top - RING_WIDTH),
             (ring_right - RING_WIDTH, ring_bottom + RING_WIDTH, ring_right, ring_top - RING_WIDTH)]
    for side in sides:
        strip = tap(canvas, "p", *side)
        canvas.cuts("mcon", *strip)
        canvas.box("li", *side)
        canvas.box("met1", *side)

    # vss: a met4 bar above the block on the ground stripes, the ring and the column's bus
    bar_bottom, bar_top = ring_top - RING_WIDTH / 2 - 0.3, ring_top + 2.2
    canvas.box("met4", block_x + outline.left, bar_bottom, block_x + outline.right, bar_top)
    for box in grid["VSS"]:
        canvas.box("met4", block_x + box.left, block_y + box.bottom, block_x + box.right, bar_top)
    # The ring's top side meets the bar right of the channel, whose met2 stubs cross the ring.
    ring_y = ring_top - RING_WIDTH / 2
    x = LEFT + 3.0
    while x < block_x + outline.right - 1.0:
        if min(abs(x - BUS[net]) for net in ("vss", "vddl")) > 1.5:
            via(canvas, x, ring_y, "met1", "met4")
        x += 6.0
    vss_x = BUS["vss"]
    canvas.box("met3", vss_x - 0.4, bar_bottom + 0.3, vss_x + 0.4, COLUMN_BOTTOM + 0.4)
    via(canvas, vss_x, bar_top - 0.6, "met3", "met4")

    # vddl: a met5 bar across the block on the power stripes, dropped from the column's bus
    vddl_x = BUS["vddl"]
    drop_y = bar_top + 3.0
    canvas.box("met3", vddl_x - 0.4, drop_y - 0.4, vddl_x + 0.4, COLUMN_BOTTOM + 0.4)
    via(canvas, vddl_x, drop_y, "met3", "met5")
    vddl_bar = block_y + (outline.bottom + outline.top) / 2
    canvas.box("met5", vddl_x - 0.8, vddl_bar - 0.8, vddl_x + 0.8, drop_y + 0.8)
    canvas.box("met5", block_x + outline.left + 1.0, vddl_bar - 0.8, block_x + outline.right - 1.0, vddl_bar + 0.8)
    for box in grid["VDD"]:
        via(canvas, block_x + box.center().x, vddl_bar, "met4", "met5")

    # channel: up from each pin on met3, into the column's inputs on met2
    inputs = column_inputs(layout)
    for name, pin in zip(CHANNEL, channel_pins):
        x = block_x + pin.center().x
        turn = block_top + 1.0
        canvas.box("met2", x - 0.07, block_y + pin.bottom, x + 0.07, turn)
        via(canvas, x, turn, "met2", "met3")
        y = inputs[name]
        canvas.box("met3", x - 0.15, turn, x + 0.15, y)
        via(canvas, x, y, "met2", "met3")
        wire(canvas, "met2", [(x, y), (LEFT + 0.5, y)], 0.3)

    # logic pins down to the bottom edge
    bottom = ring_bottom - MARGIN
    for name in LOGIC_PINS:
        pin = block_pins[name]
        x = block_x + pin.center().x
        canvas.box("met2", x - 0.07, bottom, x + 0.07, block_y + pin.top)
        canvas.label("met2", name, x, bottom + 0.2)

    # out down to the bottom edge
    out_x = 41.0
    canvas.box("met2", out_x - 0.15, bottom, out_x + 0.15, COLUMN_BOTTOM + 0.4)
    canvas.label("met2", "out", out_x, bottom + 0.2)

    # supplies at the top edge, on the column's bus
    for name in SUPPLY_PINS:
        canvas.label("met3", name, BUS[name], COLUMN_TOP - 0.2)

    # sense nodes out to the right edge on met1, between the vrst line and the follower's pads
    for row in range(ROWS):
        x, y, _ = pixel_pins["pd"]
        x, y = PIXEL_X + x, PIXEL_Y + row * PIXEL_PITCH + y
        wire(canvas, "met1", [(x, y), (RIGHT - 0.07, y)], 0.14)
        canvas.label("met1", f"pd[{row}]", RIGHT - 0.2, y)

    # The outline's lower-left corner becomes the origin, where a placer puts the GDS cell's origin.
    left = ring_left - MARGIN
    canvas.box("boundary", left, bottom, RIGHT, COLUMN_TOP)
    canvas.cell.transform(db.DCplxTrans(1, 0, False, -snap(left), -snap(bottom)))
    return canvas, {}


def column_inputs(layout):
    """y of each logic input on the column's left edge, from its labels."""
    found = {}
    column = layout.cell("column")
    for shape in column.shapes(layout.layer(69, 5)).each(db.Shapes.STexts):
        found[shape.dtext.string] = shape.dtext.y
    missing = [name for name in CHANNEL if name not in found]
    if missing:
        raise ValueError(f"the column has no input labels {missing}")
    return found


if __name__ == "__main__":
    main(draw_burstpixelcolumn)
