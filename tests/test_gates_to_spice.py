import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gates_to_spice.py"

KIT = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

# placed components: two gates, one decap, one fill, the names escaped as a DEF writes them
LAYOUT = """DESIGN top ;
COMPONENTS 4 ;
    - g\\[1\\] sky130_fd_sc_hd__nand2_1 + PLACED ( 0 0 ) N ;
    - g2 sky130_fd_sc_hd__nand2_1 + PLACED ( 460 0 ) N ;
    - decap1 sky130_fd_sc_hd__decap_3
      + PLACED ( 920 0 ) N ;
    - fill1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 2300 0 ) N ;
END COMPONENTS
END DESIGN
"""

NAND = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}}


def module(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4, 5]}},
        "netnames": {"inner": {"bits": [6], "hide_name": 0}},
        "cells": cells}}}


def convert(netlist, order=None, layout=None):
    with tempfile.TemporaryDirectory() as folder:
        json_path, kit_path, out_path = (Path(folder) / name for name in ("n.json", "kit.spice", "out.sp"))
        json_path.write_text(json.dumps(netlist))
        kit_path.write_text(KIT)
        options = []
        if order is not None:
            order_path = Path(folder) / "order.json"
            order_path.write_text(json.dumps(order))
            options += ["--port-order", str(order_path)]
        if layout is not None:
            layout_path = Path(folder) / "top.def"
            layout_path.write_text(layout)
            options += ["--def", str(layout_path)]
        done = subprocess.run([sys.executable, str(SCRIPT), *options, str(json_path), str(kit_path), "top", "gates",
                               str(out_path)], capture_output=True, text=True)
        return done.returncode, out_path.read_text() if out_path.exists() else "", done.stderr


def reordered(netlist, names):
    """The same netlist with its ports listed in another order."""
    ports = netlist["modules"]["top"]["ports"]
    copy = json.loads(json.dumps(netlist))
    copy["modules"]["top"]["ports"] = {name: ports[name] for name in names}
    return copy


class GatesToSpice(unittest.TestCase):
    def test_kit_pin_order_and_ports(self):
        code, text, _ = convert(module({"g1": {"type": "sky130_fd_sc_hd__nand2_1",
                                               "connections": {"Y": [4], "B": [3], "A": [2]}},
                                        "g2": {"type": "sky130_fd_sc_hd__nand2_1",
                                               "connections": {"A": [4], "B": [2], "Y": [5]}}}))
        self.assertEqual(code, 0)
        lines = text.splitlines()
        self.assertIn(".subckt gates a b y0 y1 vddl vss", lines)
        self.assertIn("X0 a b vss vss vddl vddl y0 sky130_fd_sc_hd__nand2_1", lines)
        self.assertIn("X1 y0 a vss vss vddl vddl y1 sky130_fd_sc_hd__nand2_1", lines)

    def test_cell_without_kit_spice_fails(self):
        code, _, error = convert(module({"g1": {"type": "sky130_fd_sc_hd__xor2_1",
                                                "connections": {"A": [2], "B": [3], "X": [4]}}}))
        self.assertNotEqual(code, 0)
        self.assertIn("xor2_1", error)

    def test_open_input_fails(self):
        code, _, error = convert(module({"g1": {"type": "sky130_fd_sc_hd__nand2_1",
                                                "connections": {"A": [2], "Y": [4]}}}))
        self.assertNotEqual(code, 0)
        self.assertIn("input B", error)

    def test_constant_fails(self):
        code, _, _ = convert(module({"g1": {"type": "sky130_fd_sc_hd__nand2_1",
                                            "connections": {"A": ["1"], "B": [3], "Y": [4]}}}))
        self.assertNotEqual(code, 0)


class PortOrder(unittest.TestCase):
    def test_order_taken_from_other_netlist(self):
        netlist = reordered(module({"g1": NAND}), ["y", "b", "a"])
        code, text, error = convert(netlist, order=module({}))
        self.assertEqual(code, 0, error)
        self.assertIn(".subckt gates a b y0 y1 vddl vss", text.splitlines())
        code, text, error = convert(module({"g1": NAND}), order=reordered(module({}), ["b", "y", "a"]))
        self.assertEqual(code, 0, error)
        self.assertIn(".subckt gates b y0 y1 a vddl vss", text.splitlines())

    def test_other_ports_fail(self):
        other = module({})
        other["modules"]["top"]["ports"]["c"] = {"direction": "input", "bits": [9]}
        code, _, error = convert(module({"g1": NAND}), order=other)
        self.assertNotEqual(code, 0)
        self.assertIn("ports", error)


class PlacedCells(unittest.TestCase):
    def netlist(self, names):
        return module({name: NAND for name in names} | ({"decap1": {"type": "sky130_fd_sc_hd__decap_3",
                                                                     "connections": {}}}))

    def test_every_cell_with_devices_present(self):
        code, text, error = convert(self.netlist(["g[1]", "g2"]), layout=LAYOUT)
        self.assertEqual(code, 0, error)
        self.assertIn("X0 vss vss vddl vddl sky130_fd_sc_hd__decap_3", text.splitlines())

    def test_missing_gate_or_decap_fails(self):
        code, _, error = convert(self.netlist(["g[1]"]), layout=LAYOUT)
        self.assertNotEqual(code, 0)
        self.assertIn("g2 (sky130_fd_sc_hd__nand2_1)", error)
        code, _, error = convert(module({"g[1]": NAND, "g2": NAND}), layout=LAYOUT)
        self.assertNotEqual(code, 0)
        self.assertIn("decap1", error)
        self.assertNotIn("fill1", error)

    def test_garbled_layout_fails(self):
        for text in ("DESIGN top ;\nEND DESIGN\n", LAYOUT.replace("- g2 ", "+ g2 ")):
            with self.subTest(text=text[:40]):
                code, _, _ = convert(self.netlist(["g[1]", "g2"]), layout=text)
                self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
