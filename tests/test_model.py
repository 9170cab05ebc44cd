import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from readout import ReadoutError  # noqa: E402

UT = model.thermal_voltage(25.0)
FIT_CURRENTS = [10 ** (-12 + 0.4 * k) for k in range(16)]
KNOWN = {"vp": 3.05, "n": 1.32, "i_s": 3.0e-7, "i_dark": 4.0e-13}


def law_levels(parameters=KNOWN, currents=FIT_CURRENTS):
    return [model.source_law(i, parameters["vp"], parameters["n"], parameters["i_s"], parameters["i_dark"], UT)
            for i in currents]


class SourceLaw(unittest.TestCase):
    def test_weak_inversion_slope(self):
        # n UT ln 10 per decade well below IS
        step = model.source_law(1e-12, 3.0, 1.3, 1e-6, 0.0, UT) - model.source_law(1e-11, 3.0, 1.3, 1e-6, 0.0, UT)
        self.assertAlmostEqual(step, 1.3 * UT * math.log(10), delta=1e-4)

    def test_strong_inversion_bends(self):
        # far above IS the source follows the square root, so a decade moves it much more than n UT ln 10
        step = model.source_law(1e-5, 3.0, 1.3, 1e-7, 0.0, UT) - model.source_law(1e-4, 3.0, 1.3, 1e-7, 0.0, UT)
        self.assertGreater(step, 3 * 1.3 * UT * math.log(10))

    def test_fit_recovers_known_parameters(self):
        fitted = model.fit_source_law(FIT_CURRENTS, law_levels(), UT)
        self.assertAlmostEqual(fitted["vp"], KNOWN["vp"], delta=2e-3)
        self.assertAlmostEqual(fitted["n"], KNOWN["n"], delta=0.01)
        self.assertAlmostEqual(math.log10(fitted["i_s"]), math.log10(KNOWN["i_s"]), delta=0.02)
        self.assertAlmostEqual(math.log10(fitted["i_dark"]), math.log10(KNOWN["i_dark"]), delta=0.05)

    def test_fit_with_no_dark_current(self):
        levels = law_levels(dict(KNOWN, i_dark=0.0))
        fitted = model.fit_source_law(FIT_CURRENTS, levels, UT)
        # below a few percent of the dimmest point a dark current can't be told from none
        self.assertLess(fitted["i_dark"], 5e-14)
        self.assertAlmostEqual(fitted["n"], KNOWN["n"], delta=0.01)

    def test_rising_levels_fail(self):
        # a sense node that rises with the photocurrent has no positive slope factor
        with self.assertRaises(ReadoutError):
            model.fit_source_law(FIT_CURRENTS, [-v for v in law_levels()], UT)

    def test_too_few_levels_fail(self):
        with self.assertRaises(ReadoutError):
            model.fit_source_law(FIT_CURRENTS[:4], law_levels()[:4], UT)


class Line(unittest.TestCase):
    def test_known_line_either_order(self):
        x, y = [1.0, 2.0, 4.0], [-1.0, -4.0, -10.0]
        for pair in (model.fit_line(x, y), model.fit_line(x[::-1], y[::-1])):
            self.assertAlmostEqual(pair[0], -3.0, places=9)
            self.assertAlmostEqual(pair[1], 2.0, places=9)

    def test_degenerate_fails(self):
        with self.assertRaises(ReadoutError):
            model.fit_line([1.0, 1.0], [2.0, 3.0])
        with self.assertRaises(ReadoutError):
            model.fit_line([1.0], [2.0])


class SettleTime(unittest.TestCase):
    def test_exponential(self):
        # 5 % of a first-order step is reached at tau ln 20
        tau, step = 100e-9, 1e-9
        time = [k * step for k in range(3001)]
        values = [1 - math.exp(-t / tau) + 1e-12 for t in time]
        self.assertAlmostEqual(model.settle_time(time, values, 0.0, 3e-6, 0.05), tau * math.log(20), delta=2e-9)

    def test_overshoot_counts(self):
        time = [k * 1e-9 for k in range(2001)]
        values = [1.2 if 300e-9 <= t < 500e-9 else 1.0 for t in time]
        self.assertAlmostEqual(model.settle_time(time, values, 0.0, 2e-6, 0.05), 499e-9, delta=1.5e-9)


class Comparison(unittest.TestCase):
    def test_worst_of_each_label_either_order(self):
        currents = [3e-12, 50e-12, 2e-9, 70e-9, 600e-9, 3e-12]
        transistors = [1.0, 0.9, 0.8, 0.7, 0.6, 1.0]
        model_a = [1.002, 0.9, 0.8, 0.7, 0.6, 1.007]
        model_b = [1.007, 0.9, 0.8, 0.7, 0.6, 1.002]
        for reading in (model_a, model_b):
            worst = model.errors_by_label(currents, reading, transistors)
            self.assertAlmostEqual(worst["3p"], 0.007, delta=1e-9)
            self.assertAlmostEqual(worst["600n"], 0.0, delta=1e-9)

    def test_sign_does_not_hide_an_error(self):
        worst = model.errors_by_label([3e-12, 50e-12, 2e-9, 70e-9, 600e-9], [1, 1, 1, 1, 0.99], [1, 1, 1, 1, 1])
        self.assertAlmostEqual(worst["600n"], 0.01, delta=1e-9)

    def test_missing_or_unknown_photocurrent_fails(self):
        with self.assertRaises(ReadoutError):
            model.errors_by_label([3e-12, 50e-12, 2e-9, 70e-9], [1] * 4, [1] * 4)
        with self.assertRaises(ReadoutError):
            model.errors_by_label([3e-12, 50e-12, 2e-9, 70e-9, 600e-9, 1e-9], [1] * 6, [1] * 6)
        with self.assertRaises(ReadoutError):
            model.errors_by_label([3e-12, 50e-12], [1, 1, 1], [1, 1])

    def test_corrected_falls_with_photocurrent(self):
        parameters = dict(KNOWN, temp_c=25.0, vref=-0.01, ron=2e4, gain=0.95, voff=0.1)
        dim = model.model_corrected(parameters, 1e-12, 2.2)
        bright = model.model_corrected(parameters, 1e-6, 2.2)
        self.assertGreater(dim - bright, 0.2)


class Testbench(unittest.TestCase):
    def text(self, count=16):
        lines = ["wake_ns 1000.000"]
        lines += [f"window rise_ns {4350 + 1800 * k:.3f} fall_ns {4650 + 1800 * k:.3f} corrected {0.9 - 0.01 * k:.9f} "
                  "idd 7.0e-05" for k in range(count)]
        return "\n".join(lines + ["end busy 0"])

    def test_reads_windows(self):
        wake, windows = model.read_model_windows(self.text())
        self.assertAlmostEqual(wake, 1e-6)
        self.assertAlmostEqual(windows[1][0], 6.15e-6)
        self.assertAlmostEqual(windows[15][2], 0.75)

    SUPPLY = ["idd_ns 50.000 9.29e-09", "en_ns rise 1250.000", "idd_ns 1250.000 7.04e-05",
              "en_ns fall 32750.000", "idd_ns 32750.000 9.29e-09"]

    def test_supply_over_the_burst(self):
        rise, fall, changes = model.read_model_supply("\n".join(["wake_ns 1000.000"] + self.SUPPLY))
        self.assertAlmostEqual(rise, 1.25e-6)
        self.assertAlmostEqual(fall, 32.75e-6)
        self.assertAlmostEqual(model.step_mean(changes, rise, fall), 70.4e-6, delta=1e-12)

    def test_step_mean_weighs_each_level_by_its_time(self):
        # 1 us at 10 uA then 3 us at 50 uA, with changes outside the window ignored
        changes = [(0.0, 1e-9), (1e-6, 10e-6), (2e-6, 50e-6), (5e-6, 1e-9)]
        self.assertAlmostEqual(model.step_mean(changes, 1e-6, 5e-6), 40e-6, delta=1e-12)
        self.assertAlmostEqual(model.step_mean(changes, 0.0, 6e-6), (10e-12 + 150e-12 + 1e-15 + 1e-15) / 6e-6,
                               delta=1e-12)
        with self.assertRaises(ReadoutError):
            model.step_mean(changes[1:], 0.5e-6, 5e-6)

    def test_supply_without_a_whole_burst_fails(self):
        for dropped in ("en_ns rise 1250.000", "en_ns fall 32750.000"):
            with self.assertRaises(ReadoutError, msg=dropped):
                model.read_model_supply("\n".join(line for line in self.SUPPLY if line != dropped))
        with self.assertRaises(ReadoutError):
            model.read_model_supply("\n".join(self.SUPPLY[1:]).replace("idd_ns 1250.000", "idd_ns 2000.000"))
        with self.assertRaises(ReadoutError):
            model.read_model_supply("\n".join(self.SUPPLY + ["en_ns rise 33000.000"]))
        with self.assertRaises(ReadoutError):
            model.read_model_supply("\n".join(self.SUPPLY).replace("7.04e-05", "7.04e-05x"))

    def test_short_or_garbled_fails(self):
        with self.assertRaises(ReadoutError):
            model.read_model_windows(self.text(15))
        with self.assertRaises(ReadoutError):
            model.read_model_windows(self.text().replace("corrected 0.9", "corrected x0.9"))
        with self.assertRaises(ReadoutError):
            model.read_model_windows(self.text().replace("wake_ns 1000.000", ""))


class Deck(unittest.TestCase):
    def test_photocurrents(self):
        currents = model.photocurrents(model.DECK.read_text())
        self.assertEqual(len(currents), 16)
        self.assertAlmostEqual(currents[0], 1e-12)
        self.assertAlmostEqual(currents[15], 1e-6)
        fit, check = model.split_rows(currents)
        self.assertEqual(sorted(currents[row] for row in check), sorted(model.CHECK_LABELS))
        self.assertEqual(len(fit), 11)
        self.assertTrue(set(fit).isdisjoint(check))
        # every fit row lies at least 0.2 decades from every check photocurrent
        for row in fit:
            for current in model.CHECK_LABELS:
                self.assertGreaterEqual(abs(math.log10(currents[row] / current)), 0.2 - 1e-3)

    def test_garbled_photocurrent_fails(self):
        text = model.DECK.read_text().replace("i12=7e-08", "i12=70n")
        with self.assertRaises(ReadoutError):
            model.photocurrents(text)
        text = model.DECK.read_text().replace("i12=7e-08", "")
        with self.assertRaises(ReadoutError):
            model.photocurrents(text)

    def test_check_rows_each_once(self):
        currents = model.photocurrents(model.DECK.read_text())
        missing = [1e-12 if current == 70e-9 else current for current in currents]
        with self.assertRaises(ReadoutError):
            model.split_rows(missing)
        twice = [3e-12 if current == 1e-12 else current for current in currents]
        with self.assertRaises(ReadoutError):
            model.split_rows(twice)
        with self.assertRaises(ReadoutError):
            model.split_rows(sorted(model.CHECK_LABELS) + [1e-12, 1e-6, 1e-9, 1e-10])

    def test_assemble_drops_listed_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "header.spice").write_text("* tt\n.param vdd=5.0\n.param vddl=1.8\n")
            (folder / "cell.sp").write_text("* cell\n.subckt cell a b\nR1 a b 1k\n.ends cell\n")
            (folder / "wiring.sp").write_text("* wiring\nX1 n1 n2 cell\nA1 x y m\n.model m d_cosim simulation=\"$ROOT/lib.so\"\n")
            (folder / "deck.sp").write_text("* title\n.include cell.sp\n.include wiring.sp\n.end\n")
            (folder / "netlist.spice").write_text(".subckt CELL a b\nR1 a b 2k\n.ends\n")
            text = model.assemble(folder / "deck.sp", folder / "header.spice", folder / "netlist.spice", Path("/project"))
            lines = text.splitlines()
            self.assertEqual(lines[:3], ["* title", f".include {folder / 'header.spice'}",
                                         f".include {folder / 'netlist.spice'}"])
            self.assertNotIn("R1 a b 1k", text)
            self.assertIn('simulation="/project/lib.so"', text)
            (folder / "deck.sp").write_text("* title\n.include missing.sp\n.end\n")
            with self.assertRaises(ReadoutError):
                model.assemble(folder / "deck.sp", folder / "header.spice", folder / "netlist.spice", Path("/project"))


class FitFile(unittest.TestCase):
    VALUES = {name: 1.5 + k for k, name in enumerate(model.PARAMETER_NAMES.values())}

    def write_run(self, folder, corners=model.CORNERS, swap=False):
        for k, corner in enumerate(corners):
            (Path(folder) / corner).mkdir(parents=True, exist_ok=True)
            values = {name: value * (k + 1) for name, value in self.VALUES.items()}
            parameters = {key: values[name] for key, name in model.PARAMETER_NAMES.items()}
            written = corners[(k + 1) % len(corners)] if swap else corner
            model.write_fit(Path(folder) / corner / "model_fit.txt", parameters, written)

    def test_collect_and_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            text = model.collect(folder, "a test run")
        self.assertTrue(text.startswith("// Generated by"))
        fits = model.read_fit_file(text)
        for k, corner in enumerate(model.CORNERS):
            for name, value in self.VALUES.items():
                self.assertAlmostEqual(fits[corner][name], value * (k + 1), places=6, msg=f"{corner} {name}")

    def test_missing_or_misplaced_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, corners=model.CORNERS[:3])
            with self.assertRaises(ReadoutError):
                model.collect(folder, "a test run")
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, swap=True)
            with self.assertRaises(ReadoutError):
                model.collect(folder, "a test run")

    def test_garbled_fit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            path = Path(folder) / "tt" / "model_fit.txt"
            text = path.read_text()
            for broken in (text.replace("GAIN ", "GAIN x"), text.replace("corner tt\n", ""),
                           "\n".join(line for line in text.splitlines() if not line.startswith("RON")),
                           text + "RON 1.0\n"):
                path.write_text(broken)
                with self.assertRaises(ReadoutError):
                    model.read_fit(path)

    def test_fit_file_needs_every_entry(self):
        fits = {corner: dict(self.VALUES) for corner in model.CORNERS}
        text = model.fit_file_text(fits, "a test run")
        short = "\n".join(line for line in text.splitlines() if "SS_HOT_TBIAS" not in line)
        with self.assertRaises(ReadoutError):
            model.read_fit_file(short)

    def test_shipped_defaults_are_the_typical_fit(self):
        source = (model.ROOT / "model" / "burstpixelcolumn.sv").read_text()
        for name in model.PARAMETER_NAMES.values():
            self.assertRegex(source, rf"parameter real {name}\s*= `BURSTPIXELCOLUMN_TT_{name}\b")

    def test_table_scales(self):
        fits = {corner: dict(self.VALUES, IACTIVE=64.5e-6 * (k + 1), ISLEEP=0.5e-9 * (k + 1))
                for k, corner in enumerate(model.CORNERS)}
        text = model.table_text(fits, "a test run")
        self.assertIn("IACTIVE (uA), column from vdd, vrst, vrdrh and vrdrl in a burst\n     - 64.50\n     - 129.00\n",
                      text)
        self.assertIn("ISLEEP (pA), column in power-down, every supply\n     - 500.0\n     - 1000.0\n", text)


def step(time, edges, low=0.0, high=1.8):
    """A logic waveform that starts low and toggles at each edge."""
    return [high if sum(t >= edge for edge in edges) % 2 else low for t in time]


class Supplies(unittest.TestCase):
    TIME = [k * 1e-9 for k in range(4001)]

    def sleep_table(self, currents, wake=()):
        table = {"time": self.TIME, "vddl": [1.8] * len(self.TIME), "wake_req": step(self.TIME, wake),
                 "en": [0.0] * len(self.TIME)}
        table.update({name: [value] * len(self.TIME) for name, value in zip(model.SLEEP_SUPPLIES, currents)})
        return table

    def test_power_down_counts_each_supply_by_magnitude(self):
        # vrdrl sinks what leaks from vrdrh, and the two must add, not cancel
        table = self.sleep_table([-0.3e-9, -0.1e-9, 0.0, -0.2e-9, 0.2e-9])
        self.assertAlmostEqual(model.power_down(table), 0.8e-9, delta=1e-15)

    def test_power_down_takes_the_last_microsecond(self):
        table = self.sleep_table([0.0] * 5)
        table["sleep_vdd"] = [-5e-9 if t < 3e-6 else -1e-9 for t in self.TIME]
        self.assertAlmostEqual(model.power_down(table), 1e-9, delta=1e-15)

    def test_power_down_that_wakes_or_is_short_fails(self):
        with self.assertRaises(ReadoutError):
            model.power_down(self.sleep_table([1e-9] * 5, wake=[1e-6]))
        table = {name: values[:2001] for name, values in self.sleep_table([1e-9] * 5).items()}
        with self.assertRaises(ReadoutError):
            model.power_down(table)

    def burst_table(self):
        # en from 1.25 to 3.75 us, rdr strobes every 0.5 us from 2.05 us, vddl charge at 2 uA in the burst
        time = self.TIME
        rdr = [edge for k in range(3) for edge in (2.05e-6 + 0.5e-6 * k, 2.55e-6 + 0.5e-6 * k - 0.1e-6)]
        charge = [2e-6 * (min(max(t, 1.25e-6), 3.75e-6) - 1.25e-6) + 1e-9 * t for t in time]
        return {"time": time, "vddl": [1.8] * len(time), "en": step(time, [1.25e-6, 3.75e-6]),
                "rdr": step(time, rdr), "vddl_charge": charge, "wake_req": step(time, [1.0e-6, 2.0e-6]),
                "out": [0.25 if t < 1.25e-6 else 2.2 for t in time], "vrdrl": [2.2] * len(time)}

    def test_burst_edges_and_vddl(self):
        table = self.burst_table()
        rise, first, fall, period = model.burst_edges(table, 1.8)
        self.assertAlmostEqual(rise, 1.25e-6, delta=1e-9)
        self.assertAlmostEqual(first, 2.05e-6, delta=1e-9)
        self.assertAlmostEqual(fall, 3.75e-6, delta=1e-9)
        self.assertAlmostEqual(period, 0.5e-6, delta=1e-9)
        self.assertAlmostEqual(model.burst_mean_of_charge(table, 1.8), 2.001e-6, delta=1e-9)
        self.assertAlmostEqual(model.idle_level(table, 1.8), 0.25, delta=1e-9)

    def test_burst_without_strobes_fails(self):
        table = self.burst_table()
        table["rdr"] = [0.0] * len(self.TIME)
        with self.assertRaises(ReadoutError):
            model.burst_edges(table, 1.8)
        table = self.burst_table()
        table["en"] = step(self.TIME, [1.25e-6])
        with self.assertRaises(ReadoutError):
            model.burst_mean_of_charge(table, 1.8)

    def logic_table(self, row_current=6e-6, strobes=(2.05e-6, 2.55e-6)):
        # sleep at 3 uA, 4 uA from en to the first rdr, then the row current
        time = self.TIME
        current = [3e-6 if t < 1.25e-6 else 4e-6 if t < strobes[0] else row_current for t in time]
        return {"time": time, "vddl": [1.8] * len(time), "rst_n": step(time, [0.3e-6]),
                "wake_req": step(time, [1.0e-6, 2.0e-6]), "en": step(time, [1.25e-6]),
                "rdr": step(time, [strobes[0], strobes[0] + 0.2e-6, strobes[1], strobes[1] + 0.2e-6]),
                "ilogic": current}

    def test_logic_weights_the_row_over_the_burst(self):
        # 0.8 us at 4 uA and 9.2 us at 6 uA over a 10 us burst
        sleep, active = model.logic_currents(self.logic_table(), (1.25e-6, 2.05e-6, 11.25e-6, 0.5e-6))
        self.assertAlmostEqual(sleep, 3e-6, delta=1e-12)
        self.assertAlmostEqual(active, (0.8 * 4 + 9.2 * 6) / 10 * 1e-6, delta=1e-9)
        # a larger row current must raise the burst mean, so the weights are not swapped
        _, brighter = model.logic_currents(self.logic_table(8e-6), (1.25e-6, 2.05e-6, 11.25e-6, 0.5e-6))
        self.assertGreater(brighter - active, 1.8e-6)

    def test_logic_out_of_step_with_the_column_fails(self):
        with self.assertRaises(ReadoutError):
            model.logic_currents(self.logic_table(), (1.25e-6, 2.15e-6, 11.25e-6, 0.5e-6))
        with self.assertRaises(ReadoutError):
            model.logic_currents(self.logic_table(), (1.25e-6, 2.05e-6, 11.25e-6, 0.6e-6))
        with self.assertRaises(ReadoutError):
            model.logic_currents(self.logic_table(strobes=(2.05e-6, 5e-6)), (1.25e-6, 2.05e-6, 11.25e-6, 0.5e-6))

    def clamp_table(self, offsets):
        time = [k * 1e-9 for k in range(40001)]
        rises = [1e-6 + 2e-6 * k for k in range(16)]
        out = [2.2 + next((o for r, o in zip(rises, offsets) if r <= t <= r + 0.5e-6), -1.0) for t in time]
        return {"time": time, "vddl": [1.8] * len(time), "out": out, "vrdrl": [2.2] * len(time),
                "rdr": step(time, [edge for r in rises for edge in (r, r + 0.5e-6)])}

    def test_clamp_offset_is_the_worst_row_either_order(self):
        offsets = [0.0002] * 16
        offsets[3] = -0.003
        offsets[12] = 0.001
        self.assertAlmostEqual(model.clamp_offset(self.clamp_table(offsets), 1.8), 0.003, delta=1e-9)
        self.assertAlmostEqual(model.clamp_offset(self.clamp_table(offsets[::-1]), 1.8), 0.003, delta=1e-9)

    def test_clamp_offset_needs_every_row(self):
        table = self.clamp_table([0.0] * 16)
        table["rdr"] = [0.0 if t > 20e-6 else v for t, v in zip(table["time"], table["rdr"])]
        with self.assertRaises(ReadoutError):
            model.clamp_offset(table, 1.8)


class LogicDeck(unittest.TestCase):
    def test_assemble_logic_names_the_cell_and_library(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "header.spice").write_text("* tt\n.param vddl=1.8\n")
            (folder / "cells.spice").write_text("* cells\n")
            (folder / "gates.sp").write_text(".subckt sequencer_routed a b\n.ends\n")
            text = model.assemble_logic(model.LOGIC_DECK, folder / "header.spice", folder / "gates.sp",
                                        "sequencer_routed", folder / "cells.spice", model.ROOT)
            lines = text.splitlines()
            self.assertEqual(lines[1:4], [f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
                                          f".include {folder / 'gates.sp'}"])
            self.assertNotIn("$SEQUENCER", text)
            self.assertRegex(text, r"(?m)^Xseq .* vddl 0 sequencer_routed$")
            with self.assertRaises(ReadoutError):
                model.assemble_logic(model.LOGIC_DECK, folder / "header.spice", folder / "gates.sp",
                                     "sequencer_gates", folder / "cells.spice", model.ROOT)
            with self.assertRaises(ReadoutError):
                model.assemble_logic(model.LOGIC_DECK, folder / "header.spice", folder / "gates.sp",
                                     "sequencer_routed", folder / "missing.spice", model.ROOT)

    def test_logic_deck_leaves_the_header_supply(self):
        self.assertFalse(model.parameter_names(model.LOGIC_DECK.read_text().splitlines()) & {"vdd", "vddl"})


class FlatReferences(unittest.TestCase):
    NETLIST = ".subckt column a b\nC1 xcore_xsampler_cs b 1f\nC2 xcore_ota_in b 1f\n.ends\n"

    def test_extracted_cell_takes_flat_names(self):
        lines = [".ic v(xcolumn.xcore.xsampler.cs)=0 v(xcolumn.xcore.ota_in)={ichigh*vdd}"]
        self.assertEqual(model.flat_references(lines, self.NETLIST),
                         [".ic v(xcolumn.xcore_xsampler_cs)=0 v(xcolumn.xcore_ota_in)={ichigh*vdd}"])

    def test_schematic_and_other_lines_stay(self):
        lines = [".ic v(xcolumn.xcore.xsampler.cr)=0", "save xcolumn.xcore.xsampler.cs", ".ic v(out)=1"]
        self.assertEqual(model.flat_references(lines, self.NETLIST), lines)


class CornerSupply(unittest.TestCase):
    """The corner's header sets vdd and vddl, and ngspice keeps a parameter's last definition, so the
    assembled deck must not set them again."""

    HEADER = ("* ff_hot\n.param MC_MM_SWITCH=0\n.param corner_factor=1\n.option seed=1 gmin=1e-15\n.temp 85\n"
              ".param vdd=5.5\n.param vddl=1.98\n")

    def assembled(self, folder, deck=model.DECK):
        (folder / "header.spice").write_text(self.HEADER)
        (folder / "netlist.spice").write_text("* no cells\n")
        return model.assemble(deck, folder / "header.spice", folder / "netlist.spice", model.ROOT)

    @staticmethod
    def top_level_parameters(text):
        """The .param cards of the assembled deck outside subcircuits, in order."""
        found, depth = [], 0
        for card in model.cards(text.splitlines()):
            word = card.split()[0].lower()
            depth += {".subckt": 1, ".ends": -1}.get(word, 0)
            if depth == 0 and word == ".param":
                found.append(card)
        return found

    def test_deck_leaves_the_header_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            text = self.assembled(Path(folder))
        body = text.split("\n", 3)[3]
        self.assertFalse(model.parameter_names(body.splitlines()) & {"vdd", "vddl", "mc_mm_switch", "corner_factor"})
        self.assertIn("vrdrl", model.parameter_names(body.splitlines()))

    @unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
    def test_ngspice_reads_the_header_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            text = self.assembled(folder)
            lines = text.splitlines()
            probe = lines[:2] + self.top_level_parameters(text)
            probe += ["Vdd a 0 {vdd}", "Ra a 0 1k", "Vddl b 0 {vddl}", "Rb b 0 1k",
                      ".control", "op", "print v(a) v(b)", ".endc", ".end"]
            (folder / "probe.sp").write_text("\n".join(probe) + "\n")
            run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
        printed = dict(re.findall(r"^v\((\w)\) = (\S+)", run.stdout, re.M))
        self.assertAlmostEqual(float(printed["a"]), 5.5, places=6)
        self.assertAlmostEqual(float(printed["b"]), 1.98, places=6)

    def test_deck_that_sets_the_supply_fails(self):
        deck = model.DECK.read_text()
        for extra in (".param vdd=5", ".param vrst=4.5 VDDL=1.8", "+ vrdrl=2.2 vddl={1.8}", "alterparam vdd=4.5",
                      ".param mc_mm_switch=1"):
            with self.subTest(extra=extra), tempfile.TemporaryDirectory() as folder:
                folder = Path(folder)
                edited = deck.replace(".param vrst=4.5 vrdrl=2.2 twake=1u\n",
                                      ".param vrst=4.5 vrdrl=2.2 twake=1u\n" + extra + "\n")
                edited = edited.replace(".include column_fixture.sp",
                                        f".include {model.ROOT / 'benches' / 'column_fixture.sp'}")
                (folder / "model.sp").write_text(edited)
                with self.assertRaises(ReadoutError) as raised:
                    self.assembled(folder, folder / "model.sp")
                self.assertIn("header", str(raised.exception))

    def test_own_parameters_pass(self):
        self.assertEqual(model.parameter_names([".param a=1 b={vdd*2}", "+ c='vddl/2'", "* .param vdd=1",
                                                "alterparam i3=70e-9"]), {"a", "b", "c", "i3"})


if __name__ == "__main__":
    unittest.main()
