import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import liberty  # noqa: E402
import pins  # noqa: E402

NETLIST = CASES / "liberty_netlist.spice"


def build(table=CASES / "liberty_pins.tsv", model=CASES / "liberty_model.lib"):
    rows = pins.read_table(table)
    capacitances = {name: liberty.node_capacitance(NETLIST, "tiny", name) for name, _, use, _ in rows
                    if use == "analog"}
    return liberty.build(model, rows, "tiny", "tiny_slow", 4.5, capacitances, 1234.5)


def cell_of(library):
    return library.groups("cell")[0]


def pin_groups(cell):
    found = {}
    for group in cell.groups("pin") + [inner for bus in cell.groups("bus") for inner in bus.groups("pin")]:
        found[group.names()[0]] = group
    return found


class Capacitance(unittest.TestCase):
    def test_sum_over_both_terminals_with_suffixes(self):
        self.assertAlmostEqual(liberty.node_capacitance(NETLIST, "tiny", "vin") * 1e15, 4.0)
        self.assertAlmostEqual(liberty.node_capacitance(NETLIST, "tiny", "out") * 1e15, 12.0)
        self.assertAlmostEqual(liberty.node_capacitance(NETLIST, "other", "vin") * 1e15, 1000.0)

    def test_bus_bit_found_under_its_bare_name(self):
        self.assertAlmostEqual(liberty.node_capacitance(NETLIST, "tiny", "b[0]") * 1e15, 0.35)
        self.assertAlmostEqual(liberty.node_capacitance(NETLIST, "tiny", "b[1]") * 1e15, 0.1)

    def test_unknown_or_bare_node_fails(self):
        for subckt, pin in (("tiny", "absent"), ("tiny", "vddl"), ("nothing", "vin")):
            with self.subTest(pin=pin, subckt=subckt), self.assertRaises(ValueError):
                liberty.node_capacitance(NETLIST, subckt, pin)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bad.spice"
            path.write_text(".subckt tiny vin vss\nC0 vin vss many\n.ends\n")
            with self.assertRaises(ValueError):
                liberty.node_capacitance(path, "tiny", "vin")
            path.write_text(".subckt tiny vin vss\nC0 vin vss 1f\n")
            with self.assertRaises(ValueError):
                liberty.node_capacitance(path, "tiny", "vin")


class Library(unittest.TestCase):
    def test_pins_supplies_and_area(self):
        library = build()
        cell = cell_of(library)
        self.assertEqual(library.args, "tiny_slow")
        self.assertEqual(cell.names(), ["tiny"])
        self.assertEqual(cell.attribute("area"), "1234.500")
        maps = {item.args.split(",")[0]: float(item.args.split(",")[1]) for item in library.items
                if isinstance(item, pins.Complex) and item.name == "voltage_map"}
        self.assertEqual(maps, {"vdd": 4.5, "vddl": 1.6, "vss": 0.0})
        kinds = {group.names()[0]: group.attribute("pg_type") for group in cell.groups("pg_pin")}
        self.assertEqual(kinds, {"vdd": "primary_power", "vddl": "primary_power", "vss": "primary_ground"})
        self.assertEqual([group.kind for group in library.groups("type")], ["type"])
        self.assertEqual(library.groups("type")[0].names(), ["b"])

    def test_related_supplies_and_capacitance(self):
        found = pin_groups(cell_of(build()))
        self.assertEqual(sorted(found), ["b[0]", "b[1]", "clk", "out", "rst_n", "valid", "vin"])
        for name, group in found.items():
            power = "vddl" if name in ("clk", "rst_n", "valid") else "vdd"
            self.assertEqual(group.attribute("related_power_pin"), power, name)
            self.assertEqual(group.attribute("related_ground_pin"), "vss", name)
        self.assertAlmostEqual(float(found["vin"].attribute("capacitance")), 0.004)
        self.assertAlmostEqual(float(found["b[0]"].attribute("capacitance")), 0.00035)
        self.assertEqual(found["out"].attribute("direction"), "output")

    def test_logic_arcs_kept_and_inner_pins_dropped(self):
        found = pin_groups(cell_of(build()))
        self.assertEqual(len(found["clk"].groups("timing")), 2)
        self.assertEqual(found["valid"].groups("timing")[0].attribute("related_pin"), "clk")
        self.assertEqual(len(found["rst_n"].groups("timing")), 2)

    def test_agrees_with_the_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tiny_slow.lib"
            pins.write_liberty(build(), path)
            self.assertEqual(pins.liberty_pins(path, "tiny"), pins.table_pins(CASES / "liberty_pins.tsv"))

    def test_logic_pin_without_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table = Path(folder) / "pins.tsv"
            table.write_text((CASES / "liberty_pins.tsv").read_text() + "ready\toutput\tsignal\tbottom\n")
            with self.assertRaises(ValueError):
                build(table)

    def test_logic_pin_without_arc_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            model = Path(folder) / "model.lib"
            text = (CASES / "liberty_model.lib").read_text()
            start = text.index('    pin("valid")')
            end = text.index('    pin("en")')
            model.write_text(text[:start] + '    pin("valid") {\n      direction : output;\n    }\n' + text[end:])
            with self.assertRaises(ValueError):
                build(model=model)

    def test_garbled_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            model = Path(folder) / "model.lib"
            model.write_text((CASES / "liberty_model.lib").read_text().rsplit("}", 2)[0])
            with self.assertRaises(ValueError):
                build(model=model)


class OpenSta(unittest.TestCase):
    def test_written_library_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tiny_slow.lib"
            pins.write_liberty(build(), path)
            self.assertIn("read 1 libraries", liberty.check_read([path]))

    def test_broken_library_does_not_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "broken.lib"
            pins.write_liberty(build(), path)
            path.write_text(path.read_text().replace("pin (vin) {", "pin (vin) {{", 1))
            with self.assertRaises(RuntimeError):
                liberty.check_read([path])

    def test_built_libraries_read_back(self):
        paths = [ROOT / f"build/views/burstpixelcolumn_{corner}.lib" for corner in ("slow", "fast")]
        self.assertEqual([path.name for path in paths if not path.is_file()], [], "not built")
        self.assertIn("read 2 libraries", liberty.check_read(paths))


if __name__ == "__main__":
    unittest.main()
