#!/usr/bin/env python3
"""The macro's Liberty views against the routed sequencer at each view's own corner.

For each view, every clk-to-output arc of busy and valid, read at the comparison load, is set against
the data arrival that OpenSTA reports at that corner alone (flow/views/arrivals.tcl), and the view's
nominal voltage, vddl voltage and nominal temperature against the corner library's own.
"""

import bisect
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from pins import Complex, read_liberty  # noqa: E402

CORNERS = ("slow", "fast")
OUTPUTS = ("busy", "valid")
EDGES = ("rise", "fall")

ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$")
FIELD = re.compile(r"^(Startpoint|Endpoint): (\S+)")
KIT_ATTRIBUTE = re.compile(r"^\s*(nom_voltage|nom_temperature)\s*:\s*(-?\d+(?:\.\d+)?)\s*;", re.M)


class ViewError(Exception):
    pass


def arrival(text, port):
    """Data arrival (ns) of the one path that a report_checks report holds, which must end at port."""
    starts, ends, arrivals = [], [], []
    for line in text.splitlines():
        field = FIELD.match(line)
        if field:
            (starts if field.group(1) == "Startpoint" else ends).append(field.group(2))
        match = ARRIVAL.match(line)
        if match:
            arrivals.append(float(match.group(1)))
    if len(starts) != 1 or len(ends) != 1:
        raise ViewError(f"{len(starts)} paths in a report for {port}, not one")
    if ends[0] != port:
        raise ViewError(f"the report for {port} ends at {ends[0]}")
    if not arrivals or arrivals[0] <= 0:
        raise ViewError(f"no data arrival time in the report for {port}")
    return arrivals[0]


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", text)]


def table_at(group, load):
    """A one-axis table (index_1, values) read at load by linear interpolation within its index."""
    index = values = None
    for item in group.items:
        if isinstance(item, Complex) and item.name == "index_1":
            index = numbers(item.args)
        elif isinstance(item, Complex) and item.name == "values":
            values = numbers(item.args)
    if not index or values is None or len(index) != len(values) or index != sorted(index):
        raise ViewError(f"{group.kind} is not a one-axis table")
    if not index[0] <= load <= index[-1]:
        raise ViewError(f"{group.kind}: the load {load} pF lies outside its index {index[0]} to {index[-1]}")
    right = min(max(bisect.bisect_left(index, load), 1), len(index) - 1)
    x0, x1, y0, y1 = index[right - 1], index[right], values[right - 1], values[right]
    return y0 + (y1 - y0) * (load - x0) / (x1 - x0)


def unit(library, name):
    for item in library.items:
        if isinstance(item, Complex) and item.name == name:
            return item.args.replace(" ", "").lower()
    value = library.attribute(name)
    if value is None:
        raise ViewError(f"the view has no {name}")
    return value.replace(" ", "").lower()


def view_arcs(library, load):
    """{(output, edge): delay in ns} of the clk arcs in a view's one cell, read at load (pF)."""
    if unit(library, "time_unit") != "1ns" or unit(library, "capacitive_load_unit") != "1,pf":
        raise ViewError("the view is not in ns and pF")
    cells = library.groups("cell")
    if len(cells) != 1:
        raise ViewError(f"the view holds {len(cells)} cells")
    arcs = {}
    for pin in cells[0].groups("pin"):
        for name in pin.names():
            if name not in OUTPUTS:
                continue
            for timing in pin.groups("timing"):
                if timing.attribute("related_pin") != "clk":
                    continue
                if timing.attribute("timing_type") != "rising_edge":
                    raise ViewError(f"{name}'s clk arc is {timing.attribute('timing_type')}, not rising_edge")
                for edge in EDGES:
                    tables = timing.groups(f"cell_{edge}")
                    if len(tables) != 1:
                        raise ViewError(f"{name}'s clk arc has {len(tables)} cell_{edge} tables")
                    if (name, edge) in arcs:
                        raise ViewError(f"{name} has two clk arcs")
                    arcs[(name, edge)] = table_at(tables[0], load)
    missing = [f"{name} {edge}" for name in OUTPUTS for edge in EDGES if (name, edge) not in arcs]
    if missing:
        raise ViewError(f"the view has no clk arc for {', '.join(missing)}")
    return arcs


def vddl_voltage(library):
    for item in library.items:
        if isinstance(item, Complex) and item.name == "voltage_map":
            name, _, value = item.args.partition(",")
            if name.strip().strip('"') == "vddl":
                return float(value)
    raise ViewError("the view has no voltage_map for vddl")


def kit_point(paths):
    """Nominal voltage and temperature of the corner's kit libraries, which must agree."""
    points = set()
    for path in paths:
        head = Path(path).read_text()[:20000]
        found = dict(KIT_ATTRIBUTE.findall(head))
        if set(found) != {"nom_voltage", "nom_temperature"}:
            raise ViewError(f"{path}: no nom_voltage and nom_temperature in its header")
        points.add((float(found["nom_voltage"]), float(found["nom_temperature"])))
    if len(points) != 1:
        raise ViewError(f"the corner's libraries give {len(points)} operating points, not one")
    return points.pop()


def compare(view, reports, load):
    """Worst arc error (ns), voltage error (V) and temperature error (C) of one view, with its lines."""
    library = read_liberty(view)
    arcs = view_arcs(library, load)
    libraries = [line.strip() for line in (Path(reports) / "libraries.txt").read_text().splitlines()
                 if line.strip()]
    if not libraries:
        raise ViewError(f"{reports}/libraries.txt names no library")
    voltage, temperature = kit_point(libraries)
    lines, errors = [], []
    for (name, edge), delay in arcs.items():
        circuit = arrival((Path(reports) / f"{name}_{edge}.rpt").read_text(), name)
        errors.append(abs(delay - circuit))
        lines.append(f"clk to {name} {edge}: view {delay:.4f} ns, routed sequencer {circuit:.4f} ns")
    nominal = float(library.attribute("nom_voltage"))
    vddl = vddl_voltage(library)
    lines.append(f"nom_voltage {nominal:.2f} V, vddl {vddl:.2f} V, corner {voltage:.2f} V")
    view_temperature = float(library.attribute("nom_temperature"))
    lines.append(f"nom_temperature {view_temperature:g} C, corner {temperature:g} C")
    return (max(errors), max(abs(nominal - voltage), abs(vddl - voltage)), abs(view_temperature - temperature),
            lines)


def main(argv):
    if len(argv) != 4:
        print("usage: compare.py VIEWS_FOLDER REPORTS_FOLDER LOAD_PF", file=sys.stderr)
        return 2
    views, reports, load = Path(argv[1]), Path(argv[2]), float(argv[3])
    figures, voltage, temperature = [], 0.0, 0.0
    try:
        for corner in CORNERS:
            arc, volts, degrees, lines = compare(views / f"burstpixelcolumn_{corner}.lib", reports / corner, load)
            for line in lines:
                print(f"views: {corner}: {line}")
            figures.append((f"{corner}_arc_error_ns", arc))
            voltage, temperature = max(voltage, volts), max(temperature, degrees)
    except (ViewError, ValueError, OSError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    figures += [("voltage_error_v", voltage), ("temperature_error_c", temperature)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
