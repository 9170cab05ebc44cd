import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "views" / "compare.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("compare", SCRIPT)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

# the arcs of tests/cases/views_model.lib read at 0.02 pF, halfway along its index
VIEW = {("busy", "rise"): 1.10, ("busy", "fall"): 1.00, ("valid", "rise"): 0.80, ("valid", "fall"): 0.70}


def report(port, arrival, start="_1_", paths=1):
    path = (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {port} (output port clocked by clk)\nPath Group: clk\nPath Type: max\n\n"
            f"  {arrival:.4f}   data arrival time\n\n  100.0000   data required time\n"
            f"  {-arrival:.4f}   data arrival time\n----\n  {100 - arrival:.4f}   slack (MET)\n\n")
    return path * paths


def fill(folder, arrivals, kit=CASES / "views_kit.lib"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "libraries.txt").write_text(f"{kit}\n")
    for (port, edge), value in arrivals.items():
        (folder / f"{port}_{edge}.rpt").write_text(report(port, value))


def views_folder(folder, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in compare.CORNERS:
        if text is None:
            shutil.copy(CASES / "views_model.lib", folder / f"burstpixelcolumn_{corner}.lib")
        else:
            (folder / f"burstpixelcolumn_{corner}.lib").write_text(text)


def run(views, reports):
    return subprocess.run([sys.executable, str(SCRIPT), str(views), str(reports), "0.02"],
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


class Tables(unittest.TestCase):
    def test_view_arcs_at_the_load(self):
        arcs = compare.view_arcs(compare.read_liberty(CASES / "views_model.lib"), 0.02)
        self.assertEqual(set(arcs), set(VIEW))
        for key, value in VIEW.items():
            self.assertAlmostEqual(arcs[key], value, places=9, msg=key)

    def test_ends_of_the_index(self):
        arcs = compare.view_arcs(compare.read_liberty(CASES / "views_model.lib"), 0.03)
        self.assertAlmostEqual(arcs[("busy", "rise")], 1.20, places=9)
        self.assertAlmostEqual(arcs[("valid", "fall")], 0.80, places=9)

    def test_load_outside_the_index_fails(self):
        with self.assertRaises(compare.ViewError):
            compare.view_arcs(compare.read_liberty(CASES / "views_model.lib"), 0.05)

    def test_missing_arc_fails(self):
        text = (CASES / "views_model.lib").read_text().replace('related_pin : "clk";', 'related_pin : "rst_n";', 1)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "view.lib"
            path.write_text(text)
            with self.assertRaises(compare.ViewError):
                compare.view_arcs(compare.read_liberty(path), 0.02)


class Arrival(unittest.TestCase):
    def test_first_arrival_of_one_path(self):
        self.assertEqual(compare.arrival(report("busy", 0.9812), "busy"), 0.9812)

    def test_two_paths_fail(self):
        with self.assertRaises(compare.ViewError):
            compare.arrival(report("busy", 0.98, paths=2), "busy")

    def test_other_endpoint_fails(self):
        with self.assertRaises(compare.ViewError):
            compare.arrival(report("valid", 0.98), "busy")

    def test_no_arrival_fails(self):
        text = report("busy", 0.98).replace("data arrival time", "data time")
        with self.assertRaises(compare.ViewError):
            compare.arrival(text, "busy")


class Compare(unittest.TestCase):
    def test_matching_views(self):
        with tempfile.TemporaryDirectory() as folder:
            views, reports = Path(folder) / "views", Path(folder) / "reports"
            views_folder(views)
            for corner in compare.CORNERS:
                fill(reports / corner, VIEW)
            result = run(views, reports)
            self.assertEqual(result.returncode, 0, result.stderr)
            found = figures(result.stdout)
            for name in ("slow_arc_error_ns", "fast_arc_error_ns", "voltage_error_v", "temperature_error_c"):
                self.assertAlmostEqual(found[name], 0.0, places=6, msg=name)

    def test_worst_arc_either_way(self):
        # a view slower than the circuit on one arc and faster on another: the larger gap wins, by magnitude
        for late, early in ((0.30, 0.10), (0.10, 0.30)):
            with tempfile.TemporaryDirectory() as folder:
                views, reports = Path(folder) / "views", Path(folder) / "reports"
                views_folder(views)
                arrivals = dict(VIEW)
                arrivals[("busy", "rise")] -= late
                arrivals[("valid", "fall")] += early
                fill(reports / "slow", VIEW)
                fill(reports / "fast", arrivals)
                found = figures(run(views, reports).stdout)
                self.assertAlmostEqual(found["fast_arc_error_ns"], max(late, early), places=6)
                self.assertAlmostEqual(found["slow_arc_error_ns"], 0.0, places=6)

    def test_swapped_edges_show(self):
        with tempfile.TemporaryDirectory() as folder:
            views, reports = Path(folder) / "views", Path(folder) / "reports"
            views_folder(views)
            swapped = dict(VIEW)
            swapped[("busy", "rise")], swapped[("busy", "fall")] = VIEW[("busy", "fall")], VIEW[("busy", "rise")]
            fill(reports / "fast", VIEW)
            fill(reports / "slow", swapped)
            found = figures(run(views, reports).stdout)
            self.assertAlmostEqual(found["slow_arc_error_ns"], 0.10, places=6)

    def test_slow_corner_voltage_in_a_fast_view(self):
        # the header and the vddl map both carry 1.60 V, then the map alone
        text = (CASES / "views_model.lib").read_text()
        for wrong, expected in ((text.replace("1.95", "1.60"), 0.35),
                                (text.replace("voltage_map (vddl, 1.95)", "voltage_map (vddl, 1.60)"), 0.35)):
            with tempfile.TemporaryDirectory() as folder:
                views, reports = Path(folder) / "views", Path(folder) / "reports"
                views_folder(views, wrong)
                for corner in compare.CORNERS:
                    fill(reports / corner, VIEW)
                found = figures(run(views, reports).stdout)
                self.assertAlmostEqual(found["voltage_error_v"], expected, places=6)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            views, reports = Path(folder) / "views", Path(folder) / "reports"
            views_folder(views)
            for corner in compare.CORNERS:
                fill(reports / corner, VIEW)
            (reports / "fast" / "valid_fall.rpt").unlink()
            result = run(views, reports)
            self.assertEqual(result.returncode, 1)
            self.assertNotIn("arc_error_ns", result.stdout)

    def test_garbled_view_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            views, reports = Path(folder) / "views", Path(folder) / "reports"
            views_folder(views, (CASES / "views_model.lib").read_text()[:-40])
            for corner in compare.CORNERS:
                fill(reports / corner, VIEW)
            self.assertEqual(run(views, reports).returncode, 1)

    def test_kit_without_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            views, reports = Path(folder) / "views", Path(folder) / "reports"
            views_folder(views)
            for corner in compare.CORNERS:
                fill(reports / corner, VIEW, kit=CASES / "flow_drc.rpt")
            self.assertEqual(run(views, reports).returncode, 1)


if __name__ == "__main__":
    unittest.main()
