# Generates a transistor-level SPICE subcircuit of kit cells from a Yosys JSON netlist.
"""Usage: gates_to_spice.py [--port-order NETLIST.json] [--def LAYOUT.def]
                         NETLIST.json KIT_CELLS.spice TOP SUBCKT OUT.sp

The subcircuit keeps the module's port order, or that of the same module in
the --port-order netlist, with bus bits written LSB first (sel0 ... sel15), and
adds vddl and vss. Kit cells are instantiated by their kit names in the kit's
own port order. The kit SPICE itself is not included. With --def, every placed
component whose kit cell holds devices must be an instance of the netlist.
"""

import argparse
import json
import re
import sys

POWER = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}


def kit_cells(path):
    """Port lists and device counts of every .subckt in the kit file, continuation lines joined."""
    ports, devices = {}, {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    cell = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            ports[cell] = [f for f in fields[2:] if "=" not in f]
            devices[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell is not None and not keyword.startswith("."):
            devices[cell] += 1
    return ports, devices


def def_components(path):
    """Instance name and master of every component of a DEF file, escapes removed."""
    with open(path) as handle:
        text = handle.read()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        sys.exit(f"{path}: no COMPONENTS section")
    components = {}
    for statement in section.group(1).split(";"):
        fields = statement.split()
        if not fields:
            continue
        if fields[0] != "-" or len(fields) < 3:
            sys.exit(f"{path}: unread component {statement.strip()!r}")
        components[fields[1].replace("\\", "")] = fields[2]
    return components


def port_names(module):
    return list(module["ports"])


def bit_names(module):
    """A SPICE node name for every net bit: ports first, then public nets."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{index}"

    taken = set(names.values())
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", net)
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = base if len(bits) == 1 else f"{base}_{index + offset}"
            if name in taken:
                continue
            names[bit] = name
            taken.add(name)
    return names


def load_module(path, top):
    with open(path) as handle:
        modules = json.load(handle)["modules"]
    if top not in modules:
        sys.exit(f"{path}: no module {top}")
    return modules[top]


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("--port-order")
    parser.add_argument("--def", dest="layout")
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("top")
    parser.add_argument("subckt")
    parser.add_argument("out")
    arguments = parser.parse_args()
    top, subckt = arguments.top, arguments.subckt

    module = load_module(arguments.netlist, top)
    kit, devices = kit_cells(arguments.kit)
    names = bit_names(module)

    order = port_names(module)
    if arguments.port_order:
        order = port_names(load_module(arguments.port_order, top))
        if sorted(order) != sorted(port_names(module)):
            sys.exit(f"ports of {top} differ from those in {arguments.port_order}")

    def node(bit):
        # Constants must be tied off by hilomap before this step.
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} left in the netlist")
        return names.get(bit, f"n{bit}")

    ports = []
    for port in order:
        ports += [node(bit) for bit in module["ports"][port]["bits"]]
    if len(set(ports)) != len(ports):
        sys.exit("two ports share one net: insert buffers before this step")

    if arguments.layout:
        absent = sorted(f"{name} ({master})" for name, master in def_components(arguments.layout).items()
                        if devices.get(master, 1) > 0 and name not in module["cells"])
        if absent:
            sys.exit(f"placed cells with devices missing from the netlist: {' '.join(absent)}")

    lines = [f"* {subckt}: {top} as sky130_fd_sc_hd cells"]
    lines.append(f".subckt {subckt} {' '.join(ports)} vddl vss")

    missing = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            missing.add(kind)
            continue
        # The kit lists outputs after the power pins, so an unused output gets
        # a node of its own and an unused input stops the conversion.
        order = kit[kind]
        last_power = max(i for i, pin in enumerate(order) if pin in POWER)
        pins = []
        for position, pin in enumerate(order):
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                pins.append(node(cell["connections"][pin][0]))
            elif position > last_power:
                pins.append(f"x{index}_{pin.lower()}")
            else:
                sys.exit(f"{name}: input {pin} of {kind} is not connected")
        lines.append(f"X{index} {' '.join(pins)} {kind}")
    if missing:
        sys.exit(f"cells without kit SPICE: {' '.join(sorted(missing))}")

    lines.append(f".ends {subckt}")
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
