import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gates_to_spice.py"

KIT = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""


def module(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4, 5]}},
        "netnames": {"inner": {"bits": [6], "hide_name": 0}},
        "cells": cells}}}


def convert(netlist):
    with tempfile.TemporaryDirectory() as folder:
        json_path, kit_path, out_path = (Path(folder) / name for name in ("n.json", "kit.spice", "out.sp"))
        json_path.write_text(json.dumps(netlist))
        kit_path.write_text(KIT)
        done = subprocess.run([sys.executable, str(SCRIPT), str(json_path), str(kit_path), "top", "gates", str(out_path)],
                              capture_output=True, text=True)
        return done.returncode, out_path.read_text() if out_path.exists() else "", done.stderr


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


if __name__ == "__main__":
    unittest.main()
