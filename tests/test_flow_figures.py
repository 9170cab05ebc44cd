import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def path(corner, path_type, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: clk\nPath Type: {path_type}\nCorner: {corner}\n\n"
            f"             1.0000   data arrival time\n"
            f"-------------------------------------------------------------\n"
            f"  {slack:17.4f}   slack ({status})\n\n\n")


def fill(folder, setup, hold):
    """A figure folder with the given slacks per corner and the recorded DRC excerpt."""
    for corner, slack in setup.items():
        (folder / f"setup_{corner}.rpt").write_text(path(corner, "max", slack))
    for corner, slack in hold.items():
        (folder / f"hold_{corner}.rpt").write_text(path(corner, "min", slack))
    shutil.copy(CASES / "flow_applied.sdc", folder / "applied.sdc")
    shutil.copy(CASES / "flow_drc.rpt", folder / "drc.rpt")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


class WorstSlack(unittest.TestCase):
    def test_recorded_reports(self):
        self.assertEqual(figures.worst_slack(case("flow_setup_slow.rpt"), "max", "slow"), 77.6278)
        self.assertEqual(figures.worst_slack(case("flow_hold_fast.rpt"), "min", "fast"), 0.1590)

    def test_recorded_crossing(self):
        # a bounded path from the request flop, whose start point takes two lines
        self.assertEqual(figures.worst_slack(case("flow_setup_crossing.rpt"), "max", "slow"), 8.0370)

    def test_worst_path_in_either_order(self):
        first, second = path("slow", "max", 3.5), path("slow", "max", 1.25)
        self.assertEqual(figures.worst_slack(first + second, "max", "slow"), 1.25)
        self.assertEqual(figures.worst_slack(second + first, "max", "slow"), 1.25)

    def test_violated_slack_keeps_its_sign(self):
        text = path("fast", "min", 0.3) + path("fast", "min", -0.0421)
        self.assertEqual(figures.worst_slack(text, "min", "fast"), -0.0421)

    def test_unread_reports_fail(self):
        recorded = case("flow_setup_slow.rpt")
        broken = {
            "empty": "",
            "no paths": "No paths found.\n",
            "cut short": recorded[:recorded.index("slack (MET)") - 20],
            "infinite slack": path("slow", "max", 1.0).replace("1.0000   slack", "INF   slack"),
            "hold as setup": case("flow_hold_fast.rpt").replace("Corner: fast", "Corner: slow"),
            "other corner": recorded.replace("Corner: slow", "Corner: fast"),
        }
        for name, text in broken.items():
            with self.subTest(name), self.assertRaises(figures.ReportError):
                figures.worst_slack(text, "max", "slow")


class Violations(unittest.TestCase):
    def test_recorded_report(self):
        self.assertEqual(figures.violation_count(case("flow_drc.rpt")), 3)

    def test_clean_report(self):
        self.assertEqual(figures.violation_count(""), 0)

    def test_garbled_report_fails(self):
        for text in ("Number of violations = 0\n", "\tsrcs: net:a net:b\n", case("flow_drc.rpt") + "done\n"):
            with self.subTest(text=text), self.assertRaises(figures.ReportError):
                figures.violation_count(text)


class Derates(unittest.TestCase):
    def test_recorded_constraints(self):
        figures.check_derates(case("flow_applied.sdc"))

    def test_missing_or_other_derate_fails(self):
        recorded = case("flow_applied.sdc")
        for text in (recorded.replace("set_timing_derate -late 1.0500\n", ""),
                     recorded.replace("-early 0.9500", "-early 0.9000")):
            with self.subTest(text=text[-80:]), self.assertRaises(figures.ReportError):
                figures.check_derates(text)


class Command(unittest.TestCase):
    def test_recorded_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("setup_slow", "setup_fast", "hold_slow", "hold_fast"):
                shutil.copy(CASES / f"flow_{name}.rpt", Path(folder) / f"{name}.rpt")
            shutil.copy(CASES / "flow_applied.sdc", Path(folder) / "applied.sdc")
            shutil.copy(CASES / "flow_drc.rpt", Path(folder) / "drc.rpt")
            done = run(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, "setup_slack_ns = 77.6278\nhold_slack_ns = 0.1590\nroute_violations = 3\n")

    def test_worst_corner_in_either_order(self):
        for setup, hold in (({"slow": 2.0, "fast": 5.0}, {"slow": 0.4, "fast": 0.1}),
                            ({"slow": 5.0, "fast": 2.0}, {"slow": 0.1, "fast": 0.4})):
            with self.subTest(setup=setup), tempfile.TemporaryDirectory() as folder:
                fill(Path(folder), setup, hold)
                done = run(folder)
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertEqual(done.stdout.splitlines()[:2], ["setup_slack_ns = 2.0000", "hold_slack_ns = 0.1000"])

    def test_missing_report_fails(self):
        for missing in ("setup_fast.rpt", "hold_slow.rpt", "drc.rpt", "applied.sdc"):
            with self.subTest(missing), tempfile.TemporaryDirectory() as folder:
                fill(Path(folder), {"slow": 2.0, "fast": 5.0}, {"slow": 0.4, "fast": 0.1})
                (Path(folder) / missing).unlink()
                done = run(folder)
                self.assertEqual(done.returncode, 1)
                self.assertEqual(done.stdout, "")
                self.assertIn(missing, done.stderr)

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(Path(folder) / "absent")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
