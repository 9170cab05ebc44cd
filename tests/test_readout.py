import math
import statistics
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readout  # noqa: E402

STEP = 5e-9


def write(folder, name, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[key][k]:.9e}" for key in names) for k in range(len(columns[names[0]]))]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def burst(levels, vddl=1.8, vrdrl=2.2, held=None, period=1.8e-6, asleep=True, wake_at=0.2e-6, kick=(1.0, 0.0),
          nodes=None):
    """A made-up burst: valid is high from 0.6 to 1.1 us of each row period, during which out sits at
    vrdrl - level; rdr is high from 0.3 to 0.8 us of each period, and cs holds the row's signal sample
    when it rises. kick moves out by kick[1] volts from kick[0] seconds into each row period. nodes
    maps a node name to each row's (signal, reference) levels, the second from 0.5 us of the period."""
    nodes = nodes or {}
    start, count = 0.5e-6, len(levels)
    end = start + count * period + 1.0e-6
    table = {key: [] for key in ("time", "valid", "out", "vrdrl", "vddl", "rdr", "cs", "busy", "en", "isupply", "wake_req")}
    table.update({name: [] for name in nodes})
    for k in range(int(end / STEP) + 1):
        t = k * STEP
        row, phase = divmod(t - start, period) if t >= start else (-1, 0.0)
        row = int(row)
        inside = 0 <= row < count
        table["time"].append(t)
        table["valid"].append(vddl if inside and 0.6e-6 <= phase < 1.1e-6 else 0.0)
        moved = kick[1] if inside and phase >= kick[0] else 0.0
        table["out"].append((vrdrl - levels[row] if inside and phase >= 0.55e-6 else vrdrl) + moved)
        table["vrdrl"].append(vrdrl)
        table["vddl"].append(vddl)
        table["rdr"].append(vddl if inside and 0.3e-6 <= phase < 0.8e-6 else 0.0)
        table["cs"].append(held[row] if held and inside else 0.0)
        on = start - 0.1e-6 <= t < start + count * period + (0.0 if asleep else 2e-6)
        table["busy"].append(vddl if on else 0.0)
        table["en"].append(vddl if on else 0.0)
        table["isupply"].append(40e-6 if on else 1e-9)
        table["wake_req"].append(vddl if wake_at <= t < wake_at + 0.5e-6 else 0.0)
        for name, pairs in nodes.items():
            table[name].append(pairs[row][phase >= 0.5e-6] if inside else 0.0)
    return table


def with_sense_nodes(table, drifts=None, names=readout.PIXEL_NODES):
    """Adds the sense nodes at 3 V to a burst() table. drifts maps a node to the volts by which it rises
    linearly over the first 0.2 us, as after a start that was not the DC solution."""
    drifts = drifts or {}
    for name in names:
        rise = drifts.get(name, 0.0)
        table[name] = [3.0 + rise * min(t, 0.2e-6) / 0.2e-6 for t in table["time"]]
    return table


def settled(table, amplitudes, tau=15e-9, period=1.8e-6):
    """Adds amplitudes[row] * exp(-t / tau) to out in each row's valid window of a burst() table, t
    counted from valid's rise, which the readout puts half a step before the first high sample."""
    start = 0.5e-6
    for k, t in enumerate(table["time"]):
        row, phase = divmod(t - start, period) if t >= start else (-1, 0.0)
        row = int(row)
        if 0 <= row < len(amplitudes) and 0.6e-6 <= phase < 1.1e-6:
            table["out"][k] += amplitudes[row] * math.exp(-(phase - 0.6e-6 + STEP / 2) / tau)
    return table


LOADED = {"low": -0.9, "high": 0.5, "low_1p": -1.3, "high_1p": 0.7}


def write_loads(folder, levels, kicks=None, taus=None):
    """The four loaded swing runs, each settling from LOADED[name] volts at valid's rise with the time
    constant taus[name] (15 ns unless given, a number or one per row) and kicked as kicks[name]."""
    kicks, taus = kicks or {}, taus or {}
    for name, amplitude in LOADED.items():
        tau = taus.get(name, 15e-9)
        table = with_sense_nodes(burst(levels, kick=kicks.get(name, (1.0, 0.0))), names=("pd0", "pd1"))
        for row, row_tau in enumerate(tau if isinstance(tau, list) else [tau] * len(levels)):
            settled(table, [amplitude if k == row else 0.0 for k in range(len(levels))], row_tau)
        write(folder, f"swing_{name}.dat", table)


class Tables(unittest.TestCase):
    def test_reads_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "a.dat", {"time": [0, 1, 2], "out": [1.0, 2.0, 3.0]})
            table = readout.read_table(path)
            self.assertEqual(table["out"], [1.0, 2.0, 3.0])

    def test_missing_table_fails(self):
        with self.assertRaises(readout.ReadoutError):
            readout.read_table("/nonexistent/column_ic0.dat")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.dat"
            path.write_text("time out\n0 1.0\n1 abc\n2 3.0\n")
            with self.assertRaises(readout.ReadoutError):
                readout.read_table(path)

    def test_short_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.dat"
            path.write_text("time out\n0 1.0\n1\n2 3.0\n")
            with self.assertRaises(readout.ReadoutError):
                readout.read_table(path)

    def test_missing_column_fails(self):
        with self.assertRaises(readout.ReadoutError):
            readout.column({"time": [0, 1]}, "valid")


class Waveforms(unittest.TestCase):
    def test_edges_are_told_apart(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 2, 2, 0, 0]
        self.assertEqual(readout.crossings(time, values, 1, True), [0.5])
        self.assertEqual(readout.crossings(time, values, 1, False), [2.5])

    def test_mean_of_a_ramp(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(readout.mean_between(time, values, 1, 3), 2.0)
        self.assertAlmostEqual(readout.mean_between(time, values, 0, 1), 0.5)

    def test_value_outside_run_fails(self):
        with self.assertRaises(readout.ReadoutError):
            readout.value_at([0, 1], [0, 1], 2)


class Rows(unittest.TestCase):
    LEVELS = [0.80 - 0.025 * row for row in range(16)]

    def test_corrected_level_and_sign(self):
        rows = readout.samples(burst(self.LEVELS), 1.8)
        self.assertEqual(len(rows), 16)
        self.assertAlmostEqual(rows[0]["corrected"], 0.80, places=6)
        self.assertAlmostEqual(rows[15]["corrected"], 0.425, places=6)

    def test_droop_sees_a_step_just_after_valid_falls(self):
        # valid falls at 1.1 us of the period; the window ends 10 ns later
        rows = readout.samples(burst(self.LEVELS, kick=(1.105e-6, 0.003)), 1.8)
        self.assertAlmostEqual(rows[3]["droop"], 0.003, places=6)
        self.assertAlmostEqual(rows[3]["corrected"], self.LEVELS[3], places=6)
        rows = readout.samples(burst(self.LEVELS, kick=(1.12e-6, 0.003)), 1.8)
        self.assertAlmostEqual(rows[3]["droop"], 0.0, places=6)

    def test_droop_ignores_the_first_settling(self):
        rows = readout.samples(burst(self.LEVELS, kick=(0.61e-6, -0.002)), 1.8)
        self.assertAlmostEqual(rows[0]["droop"], 0.0, places=6)
        rows = readout.samples(burst(self.LEVELS, kick=(0.7e-6, -0.002)), 1.8)
        self.assertAlmostEqual(rows[0]["droop"], 0.002, places=6)

    def test_sixteen_rows_in_order(self):
        self.assertEqual(readout.rows_in_order(self.LEVELS, True, 2e-3), 16)

    def test_swapped_rows_are_missed(self):
        levels = list(self.LEVELS)
        levels[5], levels[6] = levels[6], levels[5]
        self.assertEqual(readout.rows_in_order(levels, True, 2e-3), 15)

    def test_reversed_order_scores_one(self):
        self.assertEqual(readout.rows_in_order(self.LEVELS[::-1], True, 2e-3), 1)

    def test_awake_column_scores_zero(self):
        self.assertEqual(readout.rows_in_order(self.LEVELS, False, 2e-3), 0)

    def test_missing_row_scores_zero(self):
        self.assertEqual(readout.rows_in_order(self.LEVELS[:15], True, 2e-3), 0)

    def test_sleep_and_active_current(self):
        table = burst(self.LEVELS)
        asleep, quiet = readout.asleep_at_end(table, 1.8, 0.5e-6)
        self.assertTrue(asleep)
        self.assertAlmostEqual(quiet, 1e-9)
        self.assertAlmostEqual(readout.active_current(table, 1.8), 40e-6, delta=0.1e-6)
        asleep, _ = readout.asleep_at_end(burst(self.LEVELS, asleep=False), 1.8, 0.5e-6)
        self.assertFalse(asleep)

    def test_held_signals(self):
        held = [1.6 - 0.02 * row for row in range(16)]
        found = readout.held_signals(burst(self.LEVELS, held=held), 1.8)
        self.assertEqual(len(found), 16)
        for want, got in zip(held, found):
            self.assertAlmostEqual(want, got, places=6)

    def test_column_bench_from_files(self):
        dark = list(self.LEVELS)
        dark[0] += 0.030
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "column_ramp.dat", with_sense_nodes(burst(self.LEVELS)))
            write(folder, "column_dark.dat", with_sense_nodes(burst(dark[:1]), names=("pd0",)))
            figures = dict(readout.column_bench(Path(folder)))
            self.assertEqual(figures["rows_in_order"], 16)
            self.assertAlmostEqual(figures["active_ua"], 40, delta=0.1)
            self.assertAlmostEqual(figures["dark_step_mv"], 30, delta=0.01)
            self.assertAlmostEqual(figures["start_drift_mv"], 0.0, delta=1e-9)

    def test_column_bench_needs_the_dark_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "column_ramp.dat", with_sense_nodes(burst(self.LEVELS)))
            with self.assertRaises(readout.ReadoutError):
                readout.column_bench(Path(folder))
            write(folder, "column_dark.dat", with_sense_nodes(burst([]), names=("pd0",)))
            with self.assertRaises(readout.ReadoutError):
                readout.column_bench(Path(folder))

    def test_column_bench_needs_the_sense_nodes(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "column_ramp.dat", burst(self.LEVELS))
            write(folder, "column_dark.dat", with_sense_nodes(burst(self.LEVELS[:1]), names=("pd0",)))
            with self.assertRaises(readout.ReadoutError):
                readout.column_bench(Path(folder))

    @staticmethod
    def write_wake(folder, uniform, checker=None):
        for label, levels in uniform.items():
            write(folder, f"wake_uniform_{label}.dat", with_sense_nodes(burst(levels)))
        write(folder, "wake_checker.dat", with_sense_nodes(burst(checker or Checkerboard.checker({}))))

    def test_wake_bench_from_files(self):
        levels = [0.5] * 16
        levels[0] = 0.51
        uniform = {"1n": levels, "1p": Checkerboard.UNIFORM["1p"], "1u": Checkerboard.UNIFORM["1u"]}
        with tempfile.TemporaryDirectory() as folder:
            self.write_wake(folder, uniform, Checkerboard.checker({9: -0.0013}))
            figures = readout.wake_bench(Path(folder))
        by_name = {}
        for name, value in figures:
            by_name.setdefault(name, []).append(value)
        # row 0 is 10 mV off at 1 nA, so the first good sample is row 1: 0.5 + 1.8 + 0.6 us - 0.2 us after the request
        self.assertAlmostEqual(max(by_name["first_valid_us"]), 2.7, delta=0.01)
        self.assertAlmostEqual(min(by_name["first_valid_us"]), 0.9, delta=0.01)
        self.assertAlmostEqual(max(by_name["row_us"]), 1.8, delta=0.01)
        self.assertEqual(len(by_name["row0_error_mv"]), 3)
        self.assertAlmostEqual(max(by_name["row0_error_mv"]), 10, delta=0.01)
        self.assertEqual(len(by_name["row0_offset_mv"]), 2)
        self.assertEqual(len(by_name["row0_offset_1u_mv"]), 1)
        self.assertAlmostEqual(max(by_name["row0_offset_mv"]), 10, delta=0.01)
        self.assertAlmostEqual(by_name["checker_error_mv"][0], 1.3, delta=0.01)
        self.assertAlmostEqual(by_name["start_drift_mv"][0], 0.0, delta=1e-9)

    def test_wake_bench_row0_offset_at_1u(self):
        bright = list(Checkerboard.UNIFORM["1u"])
        bright[0] = statistics.median(bright[1:15]) - 0.0017
        uniform = {"1n": [0.5] * 16, "1p": Checkerboard.UNIFORM["1p"], "1u": bright}
        with tempfile.TemporaryDirectory() as folder:
            self.write_wake(folder, uniform)
            figures = readout.wake_bench(Path(folder))
        self.assertAlmostEqual(dict(figures)["row0_offset_1u_mv"], 1.7, delta=1e-6)
        # the 1 pA read rises 0.1 mV a row, so its row 0 sits 0.75 mV below the median of rows 1 to 14
        self.assertAlmostEqual(max(value for name, value in figures if name == "row0_offset_mv"), 0.75, delta=1e-6)

    def test_wake_bench_needs_every_read(self):
        uniform = {"1n": [0.5] * 16, "1p": Checkerboard.UNIFORM["1p"], "1u": Checkerboard.UNIFORM["1u"]}
        with tempfile.TemporaryDirectory() as folder:
            self.write_wake(folder, uniform)
            for name in ("wake_uniform_1u.dat", "wake_checker.dat"):
                path = Path(folder) / name
                saved = path.read_text()
                path.unlink()
                with self.assertRaises(readout.ReadoutError, msg=name):
                    readout.wake_bench(Path(folder))
                path.write_text(saved)
            write(folder, "wake_checker.dat", with_sense_nodes(burst(Checkerboard.checker({})[:15])))
            with self.assertRaises(readout.ReadoutError):
                readout.wake_bench(Path(folder))

    def test_first_row_offset_leaves_out_the_last_row(self):
        levels = [0.5] * 16
        levels[0], levels[15] = 0.4997, 0.5008
        self.assertAlmostEqual(readout.first_row_offset(levels), -0.0003, delta=1e-9)
        levels[0] = 0.5003
        self.assertAlmostEqual(readout.first_row_offset(levels), 0.0003, delta=1e-9)

    def test_first_row_offset_takes_the_median(self):
        levels = [0.5] * 16
        levels[5], levels[9] = 0.52, 0.49
        levels[0] = 0.501
        self.assertAlmostEqual(readout.first_row_offset(levels), 0.001, delta=1e-9)

    def test_first_row_offset_needs_sixteen_rows(self):
        with self.assertRaises(readout.ReadoutError):
            readout.first_row_offset([0.5] * 15)

    SWING_NODES = {"col": [(1.6, 0.9), (1.3, 0.85)], "pd0": [(3.3, 2.2), (3.0, 2.1)],
                   "pd1": [(3.1, 2.0), (2.7, 2.15)]}

    def test_swing_bench_from_files(self):
        # kicks before the read point stay inside the settling band, or out would count as unsettled
        levels = [0.45, 0.05]
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "swing_unloaded.dat", burst(levels, nodes=self.SWING_NODES))
            write_loads(folder, levels, kicks={"low": (1.0e-6, -0.0004), "high": (1.0e-6, 0.0009)})
            figures = dict(readout.swing_bench(Path(folder)))
            self.assertAlmostEqual(figures["corrected_swing_mv"], 400, delta=0.01)
            self.assertAlmostEqual(figures["load_error_mv"], 0.9, delta=0.01)
            # the same errors in the other order
            write_loads(folder, levels, kicks={"low": (1.0e-6, 0.0009), "high": (1.0e-6, -0.0004)})
            figures = dict(readout.swing_bench(Path(folder)))
            self.assertAlmostEqual(figures["load_error_mv"], 0.9, delta=0.01)
            # a kick after the read point is the load switch opening, and is not counted
            write_loads(folder, levels, kicks={"low": (1.095e-6, 0.0015), "high": (1.095e-6, 0.0015)})
            figures = dict(readout.swing_bench(Path(folder)))
            self.assertAlmostEqual(figures["load_error_mv"], 0.0, delta=0.01)

    def test_swing_bench_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "swing_unloaded.dat", burst([0.45, 0.05], nodes=self.SWING_NODES))
            write_loads(folder, [0.45, 0.05])
            figures = dict(readout.swing_bench(Path(folder)))
        want = {"sn_signal_1p_v": 3.3, "sn_reference_1p_v": 2.2, "sn_signal_1u_v": 2.7, "sn_reference_1u_v": 2.15,
                "col_signal_1p_v": 1.6, "col_reference_1p_v": 0.9, "col_signal_1u_v": 1.3,
                "col_reference_1u_v": 0.85, "out_1p_v": 1.75, "out_1u_v": 2.15}
        for name, value in want.items():
            self.assertAlmostEqual(figures[name], value, places=6, msg=name)

    def test_sample_levels_need_whole_strobes(self):
        table = {"time": [0, 1e-6, 2e-6, 3e-6], "rdr": [0, 0, 1.8, 1.8], "col": [1, 1, 1, 1]}
        with self.assertRaises(readout.ReadoutError):
            readout.sample_levels(table, 1.8, "col")
        table["rdr"] = [1.8, 0, 0, 1.8]
        with self.assertRaises(readout.ReadoutError):
            readout.sample_levels(table, 1.8, "col")

    def test_swing_bench_needs_every_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "swing_unloaded.dat", burst([0.45, 0.05], nodes=self.SWING_NODES))
            write_loads(folder, [0.45, 0.05])
            (Path(folder) / "swing_high_1p.dat").unlink()
            with self.assertRaises(readout.ReadoutError):
                readout.swing_bench(Path(folder))
            write_loads(folder, [0.45, 0.05])
            write(folder, "swing_high.dat", burst([0.45, 0.05, 0.02]))
            with self.assertRaises(readout.ReadoutError):
                readout.swing_bench(Path(folder))
            write_loads(folder, [0.45, 0.05])
            path = Path(folder) / "swing_low_1p.dat"
            path.write_text(path.read_text().replace("1.800000000e+00", "1.8x", 1))
            with self.assertRaises(readout.ReadoutError):
                readout.swing_bench(Path(folder))

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(readout.main(["readout.py", "column", folder]), 1)
            self.assertEqual(readout.main(["readout.py", "mc", folder]), 1)


class Checkerboard(unittest.TestCase):
    # uniform reads far apart, so that a row judged against the wrong one is plain
    UNIFORM = {"1p": [0.80 + 0.0001 * row for row in range(16)], "1u": [0.40 - 0.0001 * row for row in range(16)]}

    @classmethod
    def checker(cls, errors):
        """The checkerboard's levels, row 0 at 1 pA, each row off its uniform level by errors[row] volts."""
        return [cls.UNIFORM["1u" if row % 2 else "1p"][row] + errors.get(row, 0.0) for row in range(16)]

    @classmethod
    def write_reads(cls, folder, errors, checker_rows=16):
        write(folder, "column_checker.dat", burst(cls.checker(errors)[:checker_rows]))
        write(folder, "column_uniform_1p.dat", burst(cls.UNIFORM["1p"]))
        write(folder, "column_uniform_1u.dat", burst(cls.UNIFORM["1u"]))

    def test_known_answer(self):
        self.assertAlmostEqual(readout.checker_error(self.checker({5: 0.0015, 8: -0.0004}), self.UNIFORM), 0.0015,
                               delta=1e-9)
        self.assertAlmostEqual(readout.checker_error(self.checker({}), self.UNIFORM), 0.0, delta=1e-9)

    def test_worst_in_either_order_and_sign(self):
        for errors in ({3: 0.0007, 6: -0.0012}, {3: -0.0012, 6: 0.0007}, {3: 0.0012, 6: -0.0007},
                       {0: -0.0012, 15: 0.0007}, {0: 0.0007, 15: 0.0012}):
            with self.subTest(errors=errors):
                self.assertAlmostEqual(readout.checker_error(self.checker(errors), self.UNIFORM), 0.0012, delta=1e-9)

    def test_short_or_missing_read_fails(self):
        with self.assertRaises(readout.ReadoutError):
            readout.checker_error(self.checker({})[:15], self.UNIFORM)
        with self.assertRaises(readout.ReadoutError):
            readout.checker_error(self.checker({}), {"1p": self.UNIFORM["1p"]})
        with self.assertRaises(readout.ReadoutError):
            readout.checker_error(self.checker({}), dict(self.UNIFORM, **{"1n": self.UNIFORM["1p"]}))
        with self.assertRaises(readout.ReadoutError):
            readout.checker_error(self.checker({}), dict(self.UNIFORM, **{"1u": self.UNIFORM["1u"] + [0.39]}))


class StartDrift(unittest.TestCase):
    def test_known_answer(self):
        # pd3 rises 2 mV over the first 0.2 us; the request crosses half its swing at 0.1975 us, between the
        # table's points, so the quiet stretch runs from 0.1 to 0.1875 us and sees 0.875 mV of it
        table = with_sense_nodes(burst([0.5] * 16), {"pd3": 0.002})
        self.assertAlmostEqual(readout.start_drift(table, 1.8, readout.PIXEL_NODES), 0.000875, delta=1e-9)

    def test_falling_node_counts_alike(self):
        table = with_sense_nodes(burst([0.5] * 16), {"pd7": -0.002})
        self.assertAlmostEqual(readout.start_drift(table, 1.8, readout.PIXEL_NODES), 0.000875, delta=1e-9)

    def test_worst_node_in_either_order(self):
        for drifts in ({"pd0": 0.001, "pd15": 0.004}, {"pd0": 0.004, "pd15": 0.001}):
            with self.subTest(drifts=drifts):
                table = with_sense_nodes(burst([0.5] * 16), drifts)
                self.assertAlmostEqual(readout.start_drift(table, 1.8, readout.PIXEL_NODES), 0.00175, delta=1e-9)

    def test_still_nodes_read_zero(self):
        table = with_sense_nodes(burst([0.5] * 16))
        self.assertEqual(readout.start_drift(table, 1.8, readout.PIXEL_NODES), 0.0)

    def test_request_must_rise_once(self):
        table = with_sense_nodes(burst([0.5] * 16))
        table["wake_req"] = [0.0] * len(table["time"])
        with self.assertRaises(readout.ReadoutError):
            readout.start_drift(table, 1.8, readout.PIXEL_NODES)
        table["wake_req"] = [1.8 if (k // 40) % 2 else 0.0 for k in range(len(table["time"]))]
        with self.assertRaises(readout.ReadoutError):
            readout.start_drift(table, 1.8, readout.PIXEL_NODES)

    def test_early_request_or_missing_node_fails(self):
        table = with_sense_nodes(burst([0.5] * 16, wake_at=0.1e-6))
        with self.assertRaises(readout.ReadoutError):
            readout.start_drift(table, 1.8, readout.PIXEL_NODES)
        table = with_sense_nodes(burst([0.5] * 16), names=("pd0",))
        with self.assertRaises(readout.ReadoutError):
            readout.start_drift(table, 1.8, readout.PIXEL_NODES)


class Settling(unittest.TestCase):
    LEVELS = [0.45, 0.05]

    @staticmethod
    def settle(tau, amplitude):
        return 1e9 * tau * math.log(abs(amplitude) / 1e-3)

    def bench(self, taus):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "swing_unloaded.dat", burst(self.LEVELS, nodes=Rows.SWING_NODES))
            write_loads(folder, self.LEVELS, taus=taus)
            return dict(readout.swing_bench(Path(folder)))

    def test_known_answer(self):
        # out 0.9 V low, settling with 15 ns: 15 ln 900 = 102.0 ns after valid's rise
        figures = self.bench({"high": 10e-9})
        self.assertAlmostEqual(figures["settle_0p5_low_ns"], self.settle(15e-9, LOADED["low"]), delta=0.3)
        self.assertAlmostEqual(figures["settle_0p5_high_ns"], self.settle(10e-9, LOADED["high"]), delta=0.3)
        self.assertAlmostEqual(figures["settle_1p_low_ns"], self.settle(15e-9, LOADED["low_1p"]), delta=0.3)
        self.assertAlmostEqual(figures["settle_1p_high_ns"], self.settle(15e-9, LOADED["high_1p"]), delta=0.3)
        self.assertAlmostEqual(figures["settle_ns"], self.settle(15e-9, LOADED["low_1p"]), delta=0.3)

    def test_worst_row_in_either_order(self):
        for taus in ([12e-9, 20e-9], [20e-9, 12e-9]):
            with self.subTest(taus=taus):
                figures = self.bench({"high_1p": taus})
                self.assertAlmostEqual(figures["settle_1p_high_ns"], self.settle(20e-9, LOADED["high_1p"]), delta=0.3)

    def test_worst_load_in_either_order(self):
        for slow in ("high", "low_1p"):
            with self.subTest(slow=slow):
                figures = self.bench({slow: 25e-9})
                self.assertAlmostEqual(figures["settle_ns"], self.settle(25e-9, LOADED[slow]), delta=0.3)

    def test_offset_from_each_runs_own_rise(self):
        # the reference run's window starts 40 ns later, and its own ramp is matched at the same offset
        time = [1e-9 * k for k in range(0, 400)]
        reference = [0.01 * max(0.0, t - 140e-9) * 1e9 for t in time]
        loaded = [0.01 * max(0.0, t - 100e-9) * 1e9 + (0.05 * math.exp(-(t - 100e-9) / 10e-9) if t >= 100e-9 else 0.0)
                  for t in time]
        found = readout.settling_time(time, loaded, (time, reference), 100e-9, 140e-9, 350e-9, 1e-3)
        self.assertAlmostEqual(1e9 * found, 10 * math.log(50), delta=0.1)

    def test_switch_kick_after_the_read_point_is_left_out(self):
        # valid falls 500 ns after its rise, and out is read 20 ns before that
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "swing_unloaded.dat", burst(self.LEVELS, nodes=Rows.SWING_NODES))
            write_loads(folder, self.LEVELS, kicks={"low_1p": (1.085e-6, 0.02)})
            figures = dict(readout.swing_bench(Path(folder)))
            self.assertAlmostEqual(figures["settle_1p_low_ns"], self.settle(15e-9, LOADED["low_1p"]), delta=0.3)
            write_loads(folder, self.LEVELS, kicks={"low_1p": (1.07e-6, 0.02)})
            with self.assertRaises(readout.ReadoutError):
                readout.swing_bench(Path(folder))

    def test_unsettled_out_fails(self):
        # 0.9 V with 100 ns is still 7 mV off when out is read, 480 ns after valid's rise
        with self.assertRaises(readout.ReadoutError):
            self.bench({"low": 100e-9})

    def test_undisturbed_out_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "swing_unloaded.dat", burst(self.LEVELS, nodes=Rows.SWING_NODES))
            write_loads(folder, self.LEVELS)
            write(folder, "swing_high.dat", burst(self.LEVELS))
            with self.assertRaises(readout.ReadoutError):
                readout.swing_bench(Path(folder))

class FixedPattern(unittest.TestCase):
    @staticmethod
    def spread(mean, step):
        return [mean + (step if pixel % 2 else -step) for pixel in range(16)]

    def test_known_answer(self):
        held = {"1p": self.spread(1.6, 0.01), "1n": self.spread(1.4, 0.01), "1u": self.spread(1.2, 0.01)}
        corrected = {"1p": self.spread(0.8, 0.001), "1n": self.spread(0.6, 0.001), "1u": self.spread(0.45, 0.001)}
        figures = readout.fpn(held, corrected)
        sigma = 0.01 * math.sqrt(16 / 15)
        self.assertAlmostEqual(figures["fpn_before_1p_pct"], 100 * sigma / 0.4, places=6)
        self.assertAlmostEqual(figures["fpn_after_1n_pct"], 100 * sigma / 10 / 0.35, places=6)
        self.assertAlmostEqual(figures["fpn_reduction_1u_pct"], 100 * (1 - (sigma / 10 / 0.35) / (sigma / 0.4)), places=6)

    def test_worst_is_the_largest_in_either_order(self):
        held = {"1p": self.spread(1.6, 0.01), "1n": self.spread(1.4, 0.01), "1u": self.spread(1.2, 0.01)}
        for big in ("1p", "1u"):
            corrected = {label: self.spread(level, 0.004 if label == big else 0.001)
                         for label, level in (("1p", 0.8), ("1n", 0.6), ("1u", 0.45))}
            figures = readout.fpn(held, corrected)
            self.assertEqual(figures["fpn_after_worst_pct"], figures[f"fpn_after_{big}_pct"])
            self.assertGreater(figures["fpn_after_worst_pct"], figures["fpn_after_1n_pct"])

    def test_reversed_swing_fails(self):
        held = {"1p": self.spread(1.2, 0.01), "1u": self.spread(1.6, 0.01)}
        corrected = {"1p": self.spread(0.8, 0.001), "1u": self.spread(0.45, 0.001)}
        with self.assertRaises(readout.ReadoutError):
            readout.fpn(held, corrected)

    def test_short_column_fails(self):
        held = {"1p": self.spread(1.6, 0.01)[:15], "1u": self.spread(1.2, 0.01)}
        corrected = {"1p": self.spread(0.8, 0.001), "1u": self.spread(0.45, 0.001)}
        with self.assertRaises(readout.ReadoutError):
            readout.fpn(held, corrected)


if __name__ == "__main__":
    unittest.main()


class Macro(unittest.TestCase):
    """The macro bench: rows 0 and 1, the wake time and the vddl current before and after busy rises."""

    @staticmethod
    def table(levels, sleep=80e-9, awake=4e-6):
        """A burst() table with the running integral of ngspice's vddl branch current (negative while
        the supply sources), sleep before busy rises and awake after."""
        table = with_sense_nodes(burst(levels))
        current = [-(awake if busy > 0.9 else sleep) for busy in table["busy"]]
        time, charge = table["time"], [0.0]
        for t0, t1, i0, i1 in zip(time, time[1:], current, current[1:]):
            charge.append(charge[-1] + (t1 - t0) * (i0 + i1) / 2)
        table["qvddl"] = charge
        return table

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "macro.dat", self.table([0.30, 0.75]))
            figures = dict(readout.macro_bench(Path(folder)))
        self.assertAlmostEqual(figures["swing_mv"], -450, delta=0.01)
        # burst() puts row 0's valid rise 0.6 us into the first period, which starts 0.3 us after the request
        self.assertAlmostEqual(figures["first_valid_us"], 0.9, delta=0.01)
        # busy is high from 0.4 to 4.1 us, and the run ends 1 us later, asleep again
        self.assertAlmostEqual(figures["wake_vddl_ua"], (3.7 * 4 + 1.0 * 0.08) / 4.7, delta=0.01)
        self.assertAlmostEqual(figures["start_drift_mv"], 0.0, delta=1e-9)

    def test_mean_from_charge(self):
        # 2 nC by 1 us, then 1 nC more by 3 us: 2 mA over the first window, 0.5 mA over the second
        time, charge = [0.0, 1e-6, 3e-6], [0.0, 2e-9, 3e-9]
        self.assertAlmostEqual(readout.mean_from_charge(time, charge, 0.0, 1e-6), 2e-3, delta=1e-12)
        self.assertAlmostEqual(readout.mean_from_charge(time, charge, 1e-6, 3e-6), 0.5e-3, delta=1e-12)
        self.assertAlmostEqual(readout.mean_from_charge(time, charge, 0.5e-6, 2e-6), 1.5e-9 / 1.5e-6, delta=1e-12)
        with self.assertRaises(readout.ReadoutError):
            readout.mean_from_charge(time, charge, 1e-6, 4e-6)
        with self.assertRaises(readout.ReadoutError):
            readout.mean_from_charge(time, charge, 2e-6, 1e-6)

    def test_rows_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "macro.dat", self.table([0.75, 0.30]))
            figures = dict(readout.macro_bench(Path(folder)))
        self.assertAlmostEqual(figures["swing_mv"], 450, delta=0.01)

    def test_third_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "macro.dat", self.table([0.30, 0.75, 0.5]))
            with self.assertRaises(readout.ReadoutError):
                readout.macro_bench(Path(folder))

    def test_missing_supply_column_fails(self):
        table = self.table([0.30, 0.75])
        del table["qvddl"]
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "macro.dat", table)
            with self.assertRaises(readout.ReadoutError):
                readout.macro_bench(Path(folder))

    def test_whole_burst(self):
        levels = [0.30, 0.75] + [0.40 + 0.02 * row for row in range(14)]
        table = self.table(levels, awake=5e-6)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "macro_burst.dat", table)
            figures = dict(readout.macro_burst_bench(Path(folder)))
        self.assertEqual(figures["ramp_in_order"], 1)
        self.assertAlmostEqual(figures["burst_vddl_ua"], 5, delta=0.01)
        levels[2:] = reversed(levels[2:])
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "macro_burst.dat", self.table(levels))
            figures = dict(readout.macro_burst_bench(Path(folder)))
        self.assertEqual(figures["ramp_in_order"], 14)
