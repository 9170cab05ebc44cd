import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# a line that sign-off would read as a figure
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def run_script(sequencer_bench=None, patch=None):
    """Runs benches/logic/run.sh in a copy of the sources, with a stand-in for the sequencer bench or
    a patch applied. Returns the exit code and the printed lines."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "copy"
        for part in ("rtl", "model", "benches/logic"):
            shutil.copytree(ROOT / part, copy / part)
        if sequencer_bench:
            shutil.copy(CASES / sequencer_bench, copy / "benches/logic/sequencer_tb.sv")
        if patch:
            subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / patch)], cwd=copy, check=True)
        done = subprocess.run(["bash", "benches/logic/run.sh"], cwd=copy, capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(Path(folder) / "out")})
        return done.returncode, done.stdout.splitlines()


def figures(lines):
    return [line for line in lines if FIGURE.match(line)]


class Benches(unittest.TestCase):
    def test_clean_sources_pass(self):
        code, lines = run_script()
        self.assertEqual(code, 0)
        self.assertEqual(figures(lines), ["failures = 0", "reset_unknowns = 0"])

    def test_planted_fault_is_caught(self):
        code, lines = run_script(patch="tests/faults/sequencer_settle_count.patch")
        self.assertEqual(code, 0)
        found = figures(lines)
        self.assertEqual(len(found), 2)
        self.assertRegex(found[0], r"^failures = [1-9][0-9]*$")
        self.assertEqual(found[1], "reset_unknowns = 0")


class Figures(unittest.TestCase):
    def test_count_passed_on(self):
        code, lines = run_script("logic_known_figure.sv")
        self.assertEqual(code, 0)
        self.assertEqual(figures(lines), ["failures = 7", "reset_unknowns = 0"])
        self.assertIn("window 5 at 15150 ns reads 1.044646 V, row 5 at 1e-10 A gives 1.015000 V", lines)

    def test_missing_figure_fails(self):
        code, lines = run_script("logic_no_figure.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(lines), [])

    def test_repeated_figure_fails(self):
        code, lines = run_script("logic_two_figures.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(lines), [])

    def test_unknown_count_fails(self):
        code, lines = run_script("logic_unknown_figure.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(lines), [])

    def test_compile_error_fails(self):
        code, lines = run_script("logic_syntax_error.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(lines), [])


if __name__ == "__main__":
    unittest.main()
