import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import pins  # noqa: E402

TINY = {"vdd": "inout", "vss": "inout", "a": "input", "b[0]": "input", "b[1]": "input", "y": "output"}
NAMES = dict.fromkeys(TINY)


def tiny_gds(folder):
    """A 20 x 10 um box with the tiny macro's pins labelled on metal at its edges, and three decoys."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    child = layout.create_cell("child")

    def box(layer, x1, y1, x2, y2, cell=top):
        cell.shapes(layout.layer(layer, 20)).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, purpose, name, x, y, cell=top):
        cell.shapes(layout.layer(layer, purpose)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    box(68, 0, 0, 20, 10)
    box(70, 1, 9, 3, 10)
    box(70, 5, 9, 7, 10)
    box(69, 1, 0, 1.5, 1)
    box(69, 19, 2, 20, 2.5)
    box(69, 19, 4, 20, 4.5)
    box(69, 5, 0, 5.5, 3)
    box(69, 8, 4, 9, 5)
    label(70, 5, "vdd", 2, 9.5)
    label(70, 16, "vss", 6, 9.5)
    label(69, 5, "a", 1.25, 0.5)
    label(69, 5, "b[0]", 19.5, 2.25)
    label(69, 5, "b[1]", 19.5, 4.25)
    label(69, 5, "y", 5.25, 2.5)

    # decoys: a label inside the outline, one on poly, one in a child cell
    label(69, 5, "inner", 8.5, 4.5)
    label(66, 5, "gate", 1.25, 0.5)
    box(69, 10, 0, 11, 1, child)
    label(69, 5, "deep", 10.5, 0.5, child)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))

    path = Path(folder) / "tiny.gds"
    layout.write(str(path))
    return path


class Readers(unittest.TestCase):
    def test_lef(self):
        self.assertEqual(pins.lef_pins(CASES / "pins_good.lef", "tiny"), TINY)

    def test_liberty_bus_and_bits(self):
        self.assertEqual(pins.liberty_pins(CASES / "pins_good.lib", "tiny"), TINY)
        self.assertEqual(pins.liberty_pins(CASES / "pins_bits.lib", "tiny"), TINY)

    def test_model_with_unpacked_array(self):
        self.assertEqual(pins.model_pins(CASES / "pins_good.sv", "tiny"), TINY)

    def test_model_with_packed_vector_and_inherited_direction(self):
        self.assertEqual(pins.model_pins(CASES / "pins_packed.sv", "tiny"), TINY)

    def test_gds_labels_at_the_edge_only(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(pins.gds_pins(tiny_gds(folder), "tiny"), NAMES)

    def test_views_agree(self):
        with tempfile.TemporaryDirectory() as folder:
            views = {"gds": pins.gds_pins(tiny_gds(folder), "tiny"),
                     "lef": pins.lef_pins(CASES / "pins_good.lef"),
                     "liberty": pins.liberty_pins(CASES / "pins_good.lib"),
                     "model": pins.model_pins(CASES / "pins_good.sv", "tiny")}
        self.assertEqual(pins.compare(views), [])


class Differences(unittest.TestCase):
    def assert_both_orders(self, good, bad, expected):
        for views in ({"good": good, "bad": bad}, {"bad": bad, "good": good}):
            self.assertEqual(pins.compare(views), expected, list(views))

    def test_missing_pin_in_lef(self):
        self.assert_both_orders(pins.liberty_pins(CASES / "pins_good.lib"), pins.lef_pins(CASES / "pins_missing.lef"),
                                ["b[1]: missing from bad (in good)"])

    def test_missing_supply_in_liberty(self):
        self.assert_both_orders(pins.lef_pins(CASES / "pins_good.lef"), pins.liberty_pins(CASES / "pins_missing.lib"),
                                ["vss: missing from bad (in good)"])

    def test_missing_port_in_model(self):
        self.assert_both_orders(pins.lef_pins(CASES / "pins_good.lef"),
                                pins.model_pins(CASES / "pins_missing.sv", "tiny"),
                                ["a: missing from bad (in good)"])

    def test_swapped_direction(self):
        for bad in (pins.lef_pins(CASES / "pins_swapped.lef"), pins.liberty_pins(CASES / "pins_swapped.lib"),
                    pins.model_pins(CASES / "pins_swapped.sv", "tiny")):
            problems = pins.compare({"good": TINY, "bad": bad})
            self.assertEqual(problems, ["y: direction differs, output in good, input in bad"])
            problems = pins.compare({"bad": bad, "good": TINY})
            self.assertEqual(problems, ["y: direction differs, input in bad, output in good"])

    def test_gds_has_no_direction_but_counts_names(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = pins.gds_pins(tiny_gds(folder), "tiny")
        self.assertEqual(pins.compare({"gds": gds, "lef": pins.lef_pins(CASES / "pins_swapped.lef")}), [])
        missing = pins.lef_pins(CASES / "pins_missing.lef")
        self.assertEqual(pins.compare({"lef": missing, "gds": gds}), ["b[1]: missing from lef (in gds)"])


class BrokenFiles(unittest.TestCase):
    def test_garbled_files_fail(self):
        for reader, name in ((pins.lef_pins, "pins_garbled.lef"), (pins.liberty_pins, "pins_garbled.lib"),
                             (pins.model_pins, "pins_garbled.sv"), (pins.model_pins, "pins_nonansi.sv")):
            with self.subTest(name), self.assertRaises(ValueError):
                reader(CASES / name)

    def test_missing_files_fail(self):
        for reader in (pins.lef_pins, pins.liberty_pins, pins.model_pins, pins.gds_pins, pins.table_pins):
            with self.subTest(reader.__name__), self.assertRaises(OSError):
                reader(CASES / "pins_absent")

    def test_file_of_another_kind_fails(self):
        for reader in (pins.lef_pins, pins.liberty_pins, pins.model_pins, pins.gds_pins):
            with self.subTest(reader.__name__), self.assertRaises(ValueError):
                reader(CASES / "pins_good.sv" if reader is not pins.model_pins else CASES / "pins_good.lef")

    def test_empty_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty"
            empty.write_text("")
            for reader in (pins.lef_pins, pins.liberty_pins, pins.model_pins, pins.table_pins):
                with self.subTest(reader.__name__), self.assertRaises(ValueError):
                    reader(empty)

    def test_command_fails_on_a_difference_or_a_broken_view(self):
        script = ROOT / "scripts" / "pins.py"
        good = ["--cell", "tiny", "--lef", str(CASES / "pins_good.lef"), "--model", str(CASES / "pins_good.sv")]
        runs = {0: good + ["--lib", str(CASES / "pins_good.lib")],
                1: good + ["--lib", str(CASES / "pins_swapped.lib")]}
        for code, arguments in runs.items():
            done = subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True)
            self.assertEqual(done.returncode, code, done.stdout + done.stderr)
        done = subprocess.run([sys.executable, str(script), *good, "--lib", str(CASES / "pins_garbled.lib")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("pins_garbled.lib", done.stderr)


class BuiltViews(unittest.TestCase):
    """The macro's own views, which make all builds before make test."""

    def test_views_agree_with_the_pin_table(self):
        built = {"gds": ROOT / "build/gds/burstpixelcolumn.gds", "lef": ROOT / "build/views/burstpixelcolumn.lef",
                 "slow": ROOT / "build/views/burstpixelcolumn_slow.lib",
                 "fast": ROOT / "build/views/burstpixelcolumn_fast.lib",
                 "model": ROOT / "model/burstpixelcolumn.sv"}
        missing = [str(path.relative_to(ROOT)) for path in built.values() if not path.is_file()]
        self.assertEqual(missing, [], "not built")
        views = {"table": pins.table_pins(ROOT / "layout/burstpixelcolumn_pins.tsv"),
                 "gds": pins.gds_pins(built["gds"], "burstpixelcolumn"),
                 "lef": pins.lef_pins(built["lef"], "burstpixelcolumn"),
                 "liberty slow": pins.liberty_pins(built["slow"], "burstpixelcolumn"),
                 "liberty fast": pins.liberty_pins(built["fast"], "burstpixelcolumn"),
                 "model": pins.model_pins(built["model"], "burstpixelcolumn")}
        self.assertEqual(pins.compare(views), [])

    def test_lef_blocks_every_routing_layer(self):
        import write_lef

        path = ROOT / "build/views/burstpixelcolumn.lef"
        self.assertTrue(path.is_file(), "not built")
        macro = pins.read_lef(path)["burstpixelcolumn"]
        self.assertEqual(write_lef.uncovered(macro), {})


if __name__ == "__main__":
    unittest.main()
