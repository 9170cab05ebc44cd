#!/usr/bin/env python3
"""Liberty view of the macro: the routed sequencer's timing model with the column's pins added."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pins import Attribute, Complex, Group, cell_outline, read_liberty, read_table, write_liberty  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE value: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subckt(path, name):
    """Port names and element lines of one subcircuit, continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise ValueError(f"{path}: no subcircuit {name}" if ports is None else f"{path}: {name} is not closed")


def node_capacitance(path, subckt, pin):
    """Total capacitance (F) of every capacitor on the port that carries a pin, pd[3] or pd3."""
    ports, body = read_subckt(path, subckt)
    candidates = [pin, pin.replace("[", "").replace("]", "")]
    node = next((name for name in candidates if name in ports), None)
    if node is None:
        raise ValueError(f"{path}: {subckt} has no port {pin}")
    total, count = 0.0, 0
    for words in body:
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if node in words[1:3]:
            value = words[3].split("=", 1)[-1]
            total += spice_value(value)
            count += 1
    if count == 0:
        raise ValueError(f"{path}: no capacitor on {node} in {subckt}")
    return total


def outline_area(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    return cell_outline(layout, top).area() * layout.dbu ** 2


def bus_groups(names):
    """Bit names (pd[0]) by bus name, in table order; plain names stand alone."""
    buses = {}
    for name in names:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        base = match.group(1) if match else name
        buses.setdefault(base, []).append(name)
    return buses


def bit(name):
    return int(re.fullmatch(r"\w+\[(\d+)\]", name).group(1))


def load_unit(library):
    for item in library.items:
        if isinstance(item, Complex) and item.name == "capacitive_load_unit":
            scale, unit = (part.strip().lower() for part in item.args.split(","))
            return float(scale) * {"pf": 1e-12, "ff": 1e-15}[unit]
    raise ValueError("no capacitive_load_unit")


def build(model, table, cell, library_name, vdd, capacitances, area):
    library = read_liberty(model)
    cells = library.groups("cell")
    if len(cells) != 1:
        raise ValueError(f"{model}: {len(cells)} cells")
    sequencer = cells[0]
    library.args = library_name
    vddl = float(library.attribute("nom_voltage"))
    unit = load_unit(library)

    # logic pins keep the model's arcs, and the sequencer's inner pins and supplies are dropped
    logic = [row for row in table if row[2] == "signal"]
    kept = {}
    for group in sequencer.groups("pin"):
        for name in group.names():
            if name in (row[0] for row in logic):
                kept[name] = group
    for name, direction, _, _ in logic:
        group = kept.get(name)
        if group is None:
            raise ValueError(f"{model}: no pin {name}")
        if group.attribute("direction") != direction:
            raise ValueError(f"{model}: {name} is {group.attribute('direction')}, the table says {direction}")
        if not group.groups("timing"):
            raise ValueError(f"{model}: no timing arc on {name}")
        group.args = name
        position = next((index for index, item in enumerate(group.items) if isinstance(item, Group)),
                        len(group.items))
        group.items[position:position] = [Attribute("related_power_pin", "vddl"),
                                          Attribute("related_ground_pin", "vss")]

    # supplies
    supplies = {"power": [], "ground": []}
    for name, _, use, _ in table:
        if use in supplies:
            supplies[use].append(name)
    voltages = {name: (vdd if name == "vdd" else vddl) for name in supplies["power"]}
    voltages.update({name: 0.0 for name in supplies["ground"]})
    if set(voltages) != {"vdd", "vddl", "vss"}:
        raise ValueError(f"supplies {sorted(voltages)}, expected vdd, vddl and vss")
    position = next(index for index, item in enumerate(library.items) if isinstance(item, Group))
    library.items[position:position] = [Complex("voltage_map", f"{name}, {voltage:.2f}")
                                        for name, voltage in voltages.items()]
    items = [Attribute("area", f"{area:.3f}"), Attribute("is_macro_cell", "true")]
    for name in supplies["power"] + supplies["ground"]:
        kind = "primary_power" if name in supplies["power"] else "primary_ground"
        items.append(Group("pg_pin", name, [Attribute("voltage_name", name), Attribute("pg_type", kind)]))

    # analog pins, a bus for pd[0] to pd[15]
    types = []
    analog = [row for row in table if row[2] == "analog"]
    for base, names in bus_groups([row[0] for row in analog]).items():
        direction = next(row[1] for row in analog if row[0] == names[0])
        if any(row[1] != direction for row in analog if row[0] in names):
            raise ValueError(f"bus {base} has pins of two directions")
        related = [Attribute("related_power_pin", "vdd"), Attribute("related_ground_pin", "vss")]

        def pin(name):
            return Group("pin", name, [Attribute("direction", direction),
                                       Attribute("capacitance", f"{capacitances[name] / unit:.6f}"),
                                       *related])
        if names == [base]:
            items.append(pin(base))
            continue
        bits = [bit(name) for name in names]
        if sorted(bits) != list(range(len(bits))):
            raise ValueError(f"bus {base} has bits {bits}")
        types.append(Group("type", base, [Attribute("base_type", "array"), Attribute("data_type", "bit"),
                                          Attribute("bit_width", str(len(bits))),
                                          Attribute("bit_from", str(len(bits) - 1)), Attribute("bit_to", "0")]))
        items.append(Group("bus", base, [Attribute("bus_type", base), Attribute("direction", direction),
                                         *related, *(pin(name) for name in names)]))

    items += [kept[row[0]] for row in logic]
    sequencer.args = cell
    sequencer.items = items

    # types of the sequencer's own buses go with them
    library.items = [item for item in library.items if not (isinstance(item, Group) and item.kind == "type")]
    position = library.items.index(sequencer)
    library.items[position:position] = types
    return library


def openroad():
    if os.environ.get("OPENROAD_EXE"):
        return os.environ["OPENROAD_EXE"]
    flow = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "../tools/install/OpenROAD/bin/openroad"
    return str(flow.resolve()) if flow.exists() else "openroad"


def check_read(paths):
    """Reads the files back with OpenSTA's read_liberty; fails on any error or warning."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as script:
        script.write("".join(f"read_liberty {Path(path).resolve()}\n" for path in paths))
        script.write("puts \"read [llength [get_libs *]] libraries\"\n")
        script.flush()
        result = subprocess.run([openroad(), "-no_init", "-no_splash", "-exit", script.name],
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\[?(ERROR|WARNING)|^Error|^Warning", output, re.M | re.I) \
            or f"read {len(paths)} libraries" not in output:
        raise RuntimeError(f"read_liberty failed:\n{output}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="Liberty of the routed sequencer from write_timing_model")
    parser.add_argument("output")
    parser.add_argument("--cell", default="burstpixelcolumn")
    parser.add_argument("--library", help="library name (default: the output file's stem)")
    parser.add_argument("--vdd", type=float, required=True, help="5 V supply of this corner (V)")
    parser.add_argument("--pins", default="layout/burstpixelcolumn_pins.tsv")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True, help="extracted netlist of the macro")
    parser.add_argument("--subckt", help="its subcircuit (default: the cell)")
    parser.add_argument("--no-check", action="store_true", help="skip reading the result back in OpenSTA")
    arguments = parser.parse_args()

    table = read_table(arguments.pins)
    output = Path(arguments.output)
    output.unlink(missing_ok=True)
    subckt = arguments.subckt or arguments.cell
    capacitances = {name: node_capacitance(arguments.spice, subckt, name)
                    for name, _, use, _ in table if use == "analog"}
    area = outline_area(arguments.gds, arguments.cell)
    library = build(arguments.model, table, arguments.cell, arguments.library or output.stem,
                    arguments.vdd, capacitances, area)

    output.parent.mkdir(parents=True, exist_ok=True)
    written = output.with_suffix(".tmp")
    write_liberty(library, written)
    if not arguments.no_check:
        check_read([written])
    written.replace(output)
    figures = ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in capacitances.items())
    print(f"{output}: area {area:.1f} um2, {figures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        sys.exit(1)
