#!/usr/bin/env python3
"""LEF abstract of the macro, written by Magic from the GDS, with obstructions over the whole outline."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pins  # noqa: E402

# routing layers and their minimum spacing (um), which opens the gap between a pin and the obstruction
ROUTING = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
# minimum width of each routing layer. The obstructions are declared at this width, because a router
# otherwise applies the wide-metal spacing of a large OBS and finds no access to a pin in its gap.
MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
METAL = ("met1", "met2", "met3", "met4", "met5")
NM = 1000

# A pin keeps only its metal within this distance of its edge. Deeper metal of its net stays under the
# obstruction, so that a chip router aims at the edge and never into the macro.
PIN_DEPTH = 2.0


def to_box(rect):
    return db.Box(*(round(value * NM) for value in rect))


def run_magic(gds, cell, table, magicrc, log):
    with tempfile.TemporaryDirectory(dir=log.parent) as work:
        lef = Path(work) / f"{cell}.lef"
        environment = dict(os.environ, LEF_GDS=str(Path(gds).resolve()), LEF_CELL=cell,
                           LEF_PINS=str(Path(table).resolve()), LEF_OUT=str(lef))
        script = Path(__file__).resolve().with_suffix(".tcl")
        with open(log, "w") as output:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                           cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, check=True)
        if not lef.is_file():
            raise RuntimeError(f"Magic wrote no LEF, see {log}")
        return lef.read_text()


def check_pins(macro, table):
    problems = []
    outline = macro.outline()
    names = [row[0] for row in table]
    for name in macro.pins:
        if name not in names:
            problems.append(f"{name}: not in the pin table")
    for name, direction, use, side in table:
        pin = macro.pins.get(name)
        if pin is None:
            problems.append(f"{name}: no pin")
            continue
        if pin.direction != direction:
            problems.append(f"{name}: DIRECTION {pin.direction}, table {direction}")
        if pin.use != use:
            problems.append(f"{name}: USE {pin.use}, table {use}")
        if not any(layer in METAL and touches(rect, outline, side) for layer, rect in pin.shapes):
            problems.append(f"{name}: no metal shape on the {side} edge")
        if any(not inside(rect, outline) for _, rect in pin.shapes):
            problems.append(f"{name}: a shape reaches past the outline, "
                            + " ".join(f"{value:.3f}" for value in outline))
        if use == "signal" and direction == "input" and "ANTENNAGATEAREA" not in pin.antenna:
            problems.append(f"{name}: no ANTENNAGATEAREA")
    return problems


def touches(rect, outline, side):
    tolerance = 0.0015
    index = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    return abs(rect[index] - outline[index]) <= tolerance


def inside(rect, outline):
    tolerance = 0.0015
    return (rect[0] >= outline[0] - tolerance and rect[1] >= outline[1] - tolerance
            and rect[2] <= outline[2] + tolerance and rect[3] <= outline[3] + tolerance)


def obstructions(macro):
    """Obstruction region of every routing layer: the outline less each pin with its spacing."""
    outline = db.Region(to_box(macro.outline()))
    regions = {}
    for layer, spacing in ROUTING.items():
        access = db.Region()
        for shape_layer, rect in (item for pin in macro.pins.values() for item in pin.shapes):
            if shape_layer == layer:
                access.insert(to_box(rect))
        region = outline - access.sized(round(spacing * NM))
        # Magic's own obstruction can reach into the gap, over metal of the pin's net
        for shape_layer, rect in macro.obstructions:
            if shape_layer == layer:
                region.insert(to_box(rect))
        regions[layer] = region.merged()
    return regions


def obstruction_text(macro, regions):
    lines = ["  OBS"]
    for layer, rects in group_by_layer(macro.obstructions):
        if layer not in ROUTING:
            lines += emit_layer(layer, [to_box(rect) for rect in rects])
    for layer, region in regions.items():
        boxes = [polygon.bbox() for polygon in
                 region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
        lines += emit_layer(layer, boxes)
    lines.append("  END")
    return "\n".join(lines) + "\n"


def group_by_layer(shapes):
    layers = {}
    for layer, rect in shapes:
        layers.setdefault(layer, []).append(rect)
    return layers.items()


def emit_layer(layer, boxes):
    rule = f" DESIGNRULEWIDTH {MIN_WIDTH[layer]:.3f}" if layer in MIN_WIDTH else ""
    lines = [f"      LAYER {layer}{rule} ;"]
    for box in sorted(boxes, key=lambda box: (box.bottom, box.left)):
        lines.append("        RECT " + " ".join(f"{value / NM:.3f}" for value in
                                                 (box.left, box.bottom, box.right, box.top)) + " ;")
    return lines


def edge_band(rect, outline, side, depth):
    """The part of a rectangle within depth of the outline's side, or None."""
    x1, y1, x2, y2 = rect
    if side == "left":
        x2 = min(x2, outline[0] + depth)
    elif side == "right":
        x1 = max(x1, outline[2] - depth)
    elif side == "bottom":
        y2 = min(y2, outline[1] + depth)
    elif side == "top":
        y1 = max(y1, outline[3] - depth)
    else:
        raise ValueError(f"unknown side {side}")
    if x2 <= x1 or y2 <= y1:
        return None
    return (x1, y1, x2, y2)


def trim_pins(text, macro, table, depth=PIN_DEPTH):
    """The LEF text with each pin's PORT cut to its metal within depth of the pin's side."""
    sides = {name: side for name, _, _, side in table}
    outline = macro.outline()

    def port(match):
        name = match.group(1)
        shapes = []
        for layer, rect in macro.pins[name].shapes:
            band = edge_band(rect, outline, sides[name], depth)
            if band is not None and touches(band, outline, sides[name]):
                shapes.append((layer, band))
        if not shapes:
            raise ValueError(f"{name}: no metal within {depth} um of the {sides[name]} edge")
        lines = ["    PORT"]
        for layer, rects in group_by_layer(shapes):
            lines.append(f"      LAYER {layer} ;")
            lines += ["        RECT " + " ".join(f"{value:.3f}" for value in rect) + " ;" for rect in rects]
        lines.append("    END")
        body = re.sub(r"^    PORT\n.*?^    END\n", "", match.group(0), flags=re.M | re.S)
        end = f"  END {name}\n"
        return body[:-len(end)] + "\n".join(lines) + "\n" + end

    pattern = re.compile(r"^  PIN (\S+)\n.*?^  END \1\n", re.M | re.S)
    return pattern.sub(port, text)


def uncovered(macro):
    """Parts of the outline that neither an obstruction nor a pin with its spacing covers, by layer."""
    outline = db.Region(to_box(macro.outline()))
    gaps = {}
    for layer, spacing in ROUTING.items():
        covered = db.Region()
        for shape_layer, rect in macro.obstructions:
            if shape_layer == layer:
                covered.insert(to_box(rect))
        for shape_layer, rect in (item for pin in macro.pins.values() for item in pin.shapes):
            if shape_layer == layer:
                covered.insert(to_box(rect).enlarged(round(spacing * NM)))
        left = outline - covered
        if not left.is_empty():
            gaps[layer] = left.area() / NM ** 2
    return gaps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", default="burstpixelcolumn")
    parser.add_argument("--pins", default="layout/burstpixelcolumn_pins.tsv")
    parser.add_argument("--magicrc", default=Path(os.environ.get("PDK_ROOT", "/"))
                        / "sky130A/libs.tech/magic/sky130A.magicrc")
    arguments = parser.parse_args()

    table = pins.read_table(arguments.pins)
    if not Path(arguments.gds).is_file():
        raise FileNotFoundError(f"no layout {arguments.gds}")
    output = Path(arguments.lef)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    log = output.with_suffix(".magic.log")
    text = run_magic(arguments.gds, arguments.cell, arguments.pins, arguments.magicrc, log)

    magic_lef = output.with_suffix(".magic.lef")
    magic_lef.write_text(text)
    macro = pins.read_lef(magic_lef)[arguments.cell]
    problems = check_pins(macro, table)
    if macro.macro_class != "BLOCK":
        problems.append(f"CLASS {macro.macro_class}")
    if problems:
        print("\n".join(f"write_lef: {problem}" for problem in problems), file=sys.stderr)
        return 1

    # the whole outline is an obstruction on every routing layer, so no chip wire runs over the macro
    text = trim_pins(text, macro, table)
    trimmed = output.with_suffix(".trimmed.lef")
    trimmed.write_text(text)
    macro = pins.read_lef(trimmed)[arguments.cell]
    trimmed.unlink()
    block = obstruction_text(macro, obstructions(macro))
    pattern = re.compile(r"^  OBS\n.*?^  END\n", re.M | re.S)
    if pattern.search(text):
        text = pattern.sub(lambda match: block, text, count=1)
    else:
        text = text.replace(f"END {arguments.cell}\n", block + f"END {arguments.cell}\n", 1)
    written = output.with_suffix(".tmp")
    written.write_text(text)

    macro = pins.read_lef(written)[arguments.cell]
    gaps = uncovered(macro)
    if gaps:
        for layer, area in gaps.items():
            print(f"write_lef: {area:.3f} um2 of {layer} outside OBS", file=sys.stderr)
        return 1
    written.replace(output)
    print(f"{output}: {len(macro.pins)} pins, OBS on {', '.join(ROUTING)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"write_lef: {error}", file=sys.stderr)
        sys.exit(1)
