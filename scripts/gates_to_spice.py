# Generates a transistor-level SPICE subcircuit of kit cells from a Yosys JSON netlist.
"""Usage: gates_to_spice.py NETLIST.json KIT_CELLS.spice TOP SUBCKT OUT.sp

The subcircuit keeps the module's port order, with bus bits written LSB first
(sel0 ... sel15), and adds vddl and vss. Kit cells are instantiated by their
kit names in the kit's own port order. The kit SPICE itself is not included.
"""

import json
import re
import sys

POWER = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}


def kit_ports(path):
    """Port lists of every .subckt in the kit file, continuation lines joined."""
    ports = {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return ports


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


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    netlist_path, kit_path, top, subckt, out_path = sys.argv[1:]

    with open(netlist_path) as handle:
        module = json.load(handle)["modules"][top]
    kit = kit_ports(kit_path)
    names = bit_names(module)

    def node(bit):
        # Constants must be tied off by hilomap before this step.
        if not isinstance(bit, int):
            sys.exit(f"constant {bit!r} left in the netlist")
        return names.get(bit, f"n{bit}")

    ports = []
    for port, info in module["ports"].items():
        ports += [node(bit) for bit in info["bits"]]
    if len(set(ports)) != len(ports):
        sys.exit("two ports share one net: insert buffers before this step")

    lines = [f"* {subckt}: {top} synthesised to sky130_fd_sc_hd cells"]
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
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
