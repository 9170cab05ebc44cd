#!/usr/bin/env python3
"""Sign-off figures of the chip top from the reports of flow/chip_top/figures.tcl."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from figures import ReportError, check_derates, parse, violation_count, worst_slack  # noqa: E402

CORNERS = ("slow", "fast")
MACRO_CELL = "burstpixelcolumn"
# the macro's supply pins and the top's nets they must be on; vdd is left to the chip
SUPPLIES = {"vddl": "VDD", "vss": "VSS", "vdd": "-"}
VIA_LAYERS = {"L1M1": ("li1", "met1"), "M1M2": ("met1", "met2"), "M2M3": ("met2", "met3"),
              "M3M4": ("met3", "met4"), "M4M5": ("met4", "met5")}
LAYER = re.compile(r"^(li1|met[1-5])$")
POINT = re.compile(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)")


def read_macro(path):
    """Outline, pin shapes by net, supply nets, grid status and antenna count from macro.txt."""
    macro = {"pins": {}, "supplies": {}, "grid": {}}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "outline":
            macro["outline"] = tuple(map(float, words[1:5]))
        elif words[0] == "pin":
            net, layer = words[2].replace("\\", ""), words[3]
            macro["pins"].setdefault(net, []).append((layer, *map(float, words[4:8])))
        elif words[0] == "supply":
            macro["supplies"][words[1]] = words[2]
        elif words[0] == "grid":
            macro["grid"][words[1]] = words[2]
        elif words[0] == "antenna_nets":
            macro["antenna_nets"] = int(words[1])
    for key in ("outline", "antenna_nets"):
        if key not in macro:
            raise ReportError(f"{path}: no {key}")
    return macro


def routes(def_text):
    """Layer, centre-line points and via of every routed path of a DEF, in microns."""
    units = float(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M).group(1))
    for section in ("SPECIALNETS", "NETS"):
        body = re.search(rf"^{section} \d+ ;\n(.*?)^END {section}", def_text, re.M | re.S)
        if not body:
            continue
        for statement in body.group(1).split(";"):
            net = re.match(r"\s*-\s+(\S+)", statement)
            if not net:
                continue
            name = net.group(1).replace("\\", "")
            for path in re.split(r"\+ ROUTED|\+ FIXED|\+ COVER|\bNEW\b", statement)[1:]:
                tokens = path.replace("(", " ( ").replace(")", " ) ").split()
                if not tokens or not LAYER.match(tokens[0]):
                    continue
                points, via, index = [], None, 1
                while index < len(tokens):
                    token = tokens[index]
                    if token == "(":
                        close = tokens.index(")", index)
                        values = tokens[index + 1:close]
                        x = points[-1][0] if values[0] == "*" else float(values[0]) / units
                        y = points[-1][1] if values[1] == "*" else float(values[1]) / units
                        points.append((x, y))
                        index = close + 1
                    elif token == "RECT":
                        index = tokens.index(")", index) + 1
                    elif token == "+":
                        index += 2
                    elif points and re.match(r"^[A-Za-z]", token) and token != "VIRTUAL":
                        via = token
                        index += 1
                    else:
                        index += 1
                yield name, tokens[0], points, via


def macro_intrusions(def_text, macro):
    """Routed shapes of the top inside the macro's outline, other than on a pin of their own net."""
    x1, y1, x2, y2 = macro["outline"]

    def inside(x, y):
        return x1 < x < x2 and y1 < y < y2

    def on_own_pin(net, layer, points):
        for pin_layer, px1, py1, px2, py2 in macro["pins"].get(net, []):
            if pin_layer == layer and all(px1 <= x <= px2 and py1 <= y <= py2 for x, y in points):
                return True
        return False

    found = []
    for net, layer, points, via in routes(def_text):
        if via and points:
            # a via of unknown layers inside the outline always counts
            x, y = points[-1]
            layers = VIA_LAYERS.get(via[:4], ("",))
            if inside(x, y) and not all(on_own_pin(net, cut, [(x, y)]) for cut in layers):
                found.append(f"{net} via {via} at ({x:.3f}, {y:.3f})")
        for (ax, ay), (bx, by) in zip(points, points[1:]):
            # the part of an axis-parallel segment inside the outline
            low_x, high_x = max(min(ax, bx), x1), min(max(ax, bx), x2)
            low_y, high_y = max(min(ay, by), y1), min(max(ay, by), y2)
            if low_x > high_x or low_y > high_y:
                continue
            part = [(low_x, low_y), (high_x, high_y)]
            if not any(inside(x, y) for x, y in part) and not inside((low_x + high_x) / 2, (low_y + high_y) / 2):
                continue
            if not on_own_pin(net, layer, part):
                found.append(f"{net} {layer} ({ax:.3f}, {ay:.3f}) to ({bx:.3f}, {by:.3f})")
        if len(points) == 1 and not via and inside(*points[0]) and not on_own_pin(net, layer, points):
            found.append(f"{net} {layer} at ({points[0][0]:.3f}, {points[0][1]:.3f})")
    return found


def gds_offset(gds, macro):
    """Offset in um of the macro's cell in the final GDS from its place in the database."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == MACRO_CELL]
    if len(boxes) != 1:
        raise ReportError(f"{gds}: {len(boxes)} instances of {MACRO_CELL} in {top.name}")
    x1, y1 = macro["outline"][:2]
    return boxes[0].left - x1, boxes[0].bottom - y1


def figures(folder, def_file, gds):
    folder = Path(folder)
    parse(folder / "applied.sdc", check_derates)
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = parse(folder / f"setup_{corner}.rpt", worst_slack, "max", corner)
        result[f"hold_slack_{corner}_ns"] = parse(folder / f"hold_{corner}.rpt", worst_slack, "min", corner)
    result["route_violations"] = parse(folder / "drc.rpt", violation_count)
    try:
        macro = read_macro(folder / "macro.txt")
        def_text = Path(def_file).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {error.filename}: {error.strerror}") from None
    result["antenna_nets"] = macro["antenna_nets"]
    intrusions = macro_intrusions(def_text, macro)
    result["macro_intrusions"] = len(intrusions)
    dx, dy = gds_offset(gds, macro)
    result["gds_macro_offset_um"] = max(abs(dx), abs(dy))
    return result, macro, intrusions, (dx, dy)


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} FIGURE_FOLDER FINAL_DEF FINAL_GDS", file=sys.stderr)
        return 2
    try:
        result, macro, intrusions, offset = figures(*argv[1:])
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    # supplies as counts, so that every figure line holds a number
    for pin, net in SUPPLIES.items():
        print(f"# macro {pin} on {macro['supplies'].get(pin, 'no net')}", file=sys.stderr)
    print(f"supply_pins_wrong = {sum(macro['supplies'].get(pin) != net for pin, net in SUPPLIES.items())}")
    print(f"grids_unconnected = {sum(macro['grid'].get(net) != 'connected' for net in ('VDD', 'VSS'))}")

    # Limits
    failures = [f"{name} {result[name]:.4f} ns" for name in result if "slack" in name and result[name] < 0]
    failures += [f"{name} {result[name]}" for name in ("route_violations", "antenna_nets", "macro_intrusions")
                 if result[name] != 0]
    failures += intrusions[:10]
    if result["gds_macro_offset_um"] > 0.001:
        failures.append("the final GDS holds the macro %.3f, %.3f um from its placed outline" % offset)
    failures += [f"macro pin {pin} on {macro['supplies'].get(pin, 'no net')}, not {net}"
                 for pin, net in SUPPLIES.items() if macro["supplies"].get(pin) != net]
    failures += [f"grid {net} {macro['grid'].get(net, 'not checked')}" for net in ("VDD", "VSS")
                 if macro["grid"].get(net) != "connected"]
    for failure in failures:
        print(f"figures: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
