import math
import os
import struct
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KT = noise.BOLTZMANN * 300.0


def sweep(start, stop, per_decade=10):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = [vectors[name][point] for point in range(points) for name in names]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(body)}d", *body))


def write_ac(path, frequencies, nodes):
    header = "frequency " + " ".join(f"v({name}) v({name})" for name in nodes)
    rows = [" ".join([f"{f:.10e}"] + [f"{value.real:.10e} {value.imag:.10e}" for value in (nodes[name][k] for name in nodes)])
            for k, f in enumerate(frequencies)]
    Path(path).write_text("\n".join([header] + rows) + "\n")


class Netlist(unittest.TestCase):
    def test_schematic_and_extracted_nets_meet(self):
        deck = (CASES / "noise_deck.sp").read_text()
        devices = noise.transistors(deck, (CASES / "noise_cells.spice").read_text())
        tests = noise.test_currents(deck)
        self.assertEqual(devices["xcore.x1"], ("xcore_xpixel_src", "sel", "col"))
        self.assertEqual(devices["xsink.xhalf.xm2"], ("xsink_xhalf_inner", "iref", "0"))
        self.assertEqual(set(tests["m3"]), {devices["xcore.x1"][0], devices["xcore.x1"][2]})
        self.assertEqual(set(tests["sink"]), {devices["xsink.xmen"][0], devices["xsink.xmen"][2]})
        self.assertNotIn("xcore.x3", devices)

    def test_wrong_port_count_fails(self):
        deck = "* t\nXcore vdd 0 sel pd core\n.end\n"
        with self.assertRaises(noise.NoiseError):
            noise.transistors(deck, (CASES / "noise_cells.spice").read_text())


class Integration(unittest.TestCase):
    def test_flat_and_one_over_f(self):
        frequencies = sweep(1, 1e4)
        self.assertAlmostEqual(noise.integrate(frequencies, [2.0] * len(frequencies)), 2 * (1e4 - 1), delta=1e-6)
        self.assertAlmostEqual(noise.integrate(frequencies, [3.0 / f for f in frequencies]), 3 * math.log(1e4), places=9)

    def test_decorrelated_white(self):
        interval, frequencies = 1e-6, sweep(1, 1e9)
        phase = 2 * math.pi * interval
        exact = (1e9 - 1) - (math.sin(phase * 1e9) - math.sin(phase)) / phase
        self.assertAlmostEqual(noise.decorrelated(frequencies, [1.0] * len(frequencies), interval) / exact, 1, delta=0.01)

    def test_decorrelated_far_below_the_interval(self):
        interval, frequencies = 1e-6, sweep(1, 100)
        exact = (2 * math.pi * interval) ** 2 / 2 * (100 ** 3 - 1) / 3
        self.assertAlmostEqual(noise.decorrelated(frequencies, [1.0] * len(frequencies), interval) / exact, 1, delta=0.01)


class Pair(unittest.TestCase):
    frequencies = sweep(1, 1e4)

    def test_common_source_cancels_by_the_gain_difference(self):
        first, second = {("device", "m", "", "common"): [1.0] * len(self.frequencies)}, {("device", "m", "", "common"): [4.0] * len(self.frequencies)}
        band = noise.integrate(self.frequencies, [1.0] * len(self.frequencies))
        # 1 x (1 V) against 0.6 x (2 V): 1.2 - 1 = 0.2, so 0.04 of the band, not 4.84 of it
        one = sum(noise.pair(self.frequencies, first, second, 1e-6, 1.0, 0.6).values())
        other = sum(noise.pair(self.frequencies, second, first, 1e-6, 0.6, 1.0).values())
        self.assertAlmostEqual(one / band, 0.04, delta=0.002)
        self.assertAlmostEqual(other / band, 0.04, delta=0.002)

    def test_separate_and_floating(self):
        key, flat = ("test", "s1", "s1", "separate"), [1.0] * len(self.frequencies)
        band = noise.integrate(self.frequencies, flat)
        self.assertAlmostEqual(noise.pair(self.frequencies, {key: flat}, {key: flat}, 1e-6, 1.0, 0.5)[key], 1.25 * band)
        floating = ("test", "cl", "cl", 1e-6)
        expected = 2 * noise.decorrelated(self.frequencies, flat, 1e-6)
        self.assertAlmostEqual(noise.pair(self.frequencies, {}, {floating: flat}, 1e-3)[floating], expected)


class Files(unittest.TestCase):
    def test_raw_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            write_raw(Path(folder) / "a.raw", {"frequency": [1.0, 10.0], "onoise_r.x.r": [1e-9, float("nan")]})
            read = noise.read_raw(Path(folder) / "a.raw")
        self.assertEqual(read["frequency"], [1.0, 10.0])
        self.assertTrue(math.isnan(read["onoise_r.x.r"][1]))

    def test_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            write_raw(folder / "a.raw", {"frequency": [1.0, 10.0], "onoise_r.x.r": [1e-9, 2e-9]})
            (folder / "cut.raw").write_bytes((folder / "a.raw").read_bytes()[:-4])
            (folder / "a.dat").write_text("frequency v(a) v(a)\n1 0 0\n10 0 x\n")
            (folder / "b.dat").write_text("frequency v(a) v(b)\n1 0 0\n10 0 0\n")
            (folder / "a.op").write_text("v(col) = 1.0\nnot a value\n")
            for reader, name in ((noise.read_raw, "cut.raw"), (noise.read_raw, "none.raw"), (noise.read_ac, "a.dat"),
                                 (noise.read_ac, "b.dat"), (noise.read_op, "a.op")):
                with self.subTest(name=name), self.assertRaises(noise.NoiseError):
                    reader(folder / name)


@mock.patch.dict(noise.TESTS, {"signal": {"s1"}})
class Sources(unittest.TestCase):
    devices = {"xcore.x1": ("col", "s1", "xcore_xsampler_cs"), "xcore.x2": ("vdd", "pd", "xcore_xpixel_src")}
    tests = {"s1": ("col", "xcore_xsampler_cs")}

    def state(self, folder, switch_noise, follower_noise=1e-8):
        frequencies = sweep(1, 1e6)
        n = len(frequencies)
        write_raw(folder / "signal_1n.raw", {
            "frequency": frequencies,
            "onoise.m.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5": [float("nan")] * n,
            "onoise.m.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5.id": [switch_noise] * n,
            "onoise.m.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5.1overf": [1e-9] * n,
            "onoise.m.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5.id": [follower_noise] * n,
            "onoise_r.xbias.xrset.rbody": [2e-9] * n,
            "onoise_spectrum": [float("nan")] * n})
        # 1 A across the switch drops 2 kohm at 1 Hz and gives 3 kV/A on Cs
        write_ac(folder / "signal_1n_s1.dat", frequencies, {
            "col": [0j] * n, "xcore.xsampler_cs": [complex(2000, 0)] + [complex(3000, 0)] * (n - 1)})
        return frequencies

    def test_switch_noise_comes_from_its_test_current(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            frequencies = self.state(folder, float("nan"))
            found, result = noise.sources("signal_1n", folder, self.devices, self.tests, 1e-9, 300.0)
        self.assertEqual(found, frequencies)
        switch = result[("test", "s1", "s1", "separate")]
        self.assertAlmostEqual(switch[0] / (4 * KT / 2000 * 2000 ** 2), 1, places=9)
        self.assertAlmostEqual(switch[5] / (4 * KT / 2000 * 3000 ** 2), 1, places=9)
        self.assertAlmostEqual(result[("kept", "xcore.x1", "s1", "separate")][0], 1e-18)
        self.assertAlmostEqual(result[("device", "xcore.x2", "", "common")][0], 1e-16)

    def test_reset_transistor_from_weak_to_strong_inversion(self):
        devices = {**self.devices, "xcore.x21": ("rdr", "vrst", "pd")}
        tests = {**self.tests, "m1": ("rdr", "pd")}
        current, thermal = 1e-9, KT / noise.CHARGE
        for resistance, gamma in ((thermal / current, 0.5), (5 * thermal / current, 2 / 3 - 0.2 / 6)):
            with self.subTest(resistance=resistance), tempfile.TemporaryDirectory() as folder, \
                    mock.patch.dict(noise.TESTS, {"signal": {"s1", "m1"}}):
                folder = Path(folder)
                frequencies = self.state(folder, float("nan"))
                write_ac(folder / "signal_1n_m1.dat", frequencies, {
                    "rdr": [0j] * len(frequencies), "pd": [complex(resistance, 0)] * len(frequencies),
                    "xcore.xsampler_cs": [complex(1e6, 0)] * len(frequencies)})
                _, result = noise.sources("signal_1n", folder, devices, tests, current, 300.0)
                self.assertAlmostEqual(result[("test", "m1", "m1", "separate")][0] / (4 * KT * gamma / resistance * 1e12), 1, places=9)
                self.assertAlmostEqual(result[("photodiode", "", "m1", "separate")][0] / (2 * noise.CHARGE * current * 1e12), 1, places=9)

    def test_uncovered_nan_missing_test_and_silent_resistors_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.state(folder, float("nan"))
            with mock.patch.dict(noise.TESTS, {"signal": {"s1", "m1"}}), self.assertRaisesRegex(noise.NoiseError, "test currents"):
                noise.sources("signal_1n", folder, self.devices, {**self.tests, "m1": ("rdr", "pd")}, 1e-9, 300.0)
            self.state(folder, float("nan"), follower_noise=float("nan"))
            with self.assertRaisesRegex(noise.NoiseError, "x2"):
                noise.sources("signal_1n", folder, self.devices, self.tests, 1e-9, 300.0)
            self.state(folder, 1e-9)
            raw = noise.read_raw(folder / "signal_1n.raw")
            raw["onoise_r.xbias.xrset.rbody"] = [0.0] * len(raw["frequency"])
            write_raw(folder / "signal_1n.raw", raw)
            with self.assertRaisesRegex(noise.NoiseError, "resistors"):
                noise.sources("signal_1n", folder, self.devices, self.tests, 1e-9, 300.0)


class ChainGains(unittest.TestCase):
    def test_charge_sharing_and_buffer(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            frequencies = sweep(1e3, 1e5)
            for state, capacitance in (("open", 10e-15), ("clamp", 1.01e-12), ("valid", 1.02e-12)):
                ota_in = [complex(0, -1 / (2 * math.pi * f * capacitance)) for f in frequencies]
                write_ac(folder / f"{state}_input.dat", frequencies, {"xcore.ota_in": ota_in, "out": [0.98 * v for v in ota_in]})
            signal, reference = noise.chain_gains(folder)
        self.assertAlmostEqual(reference, 0.98 * (1 - 10 / 1020), places=6)
        self.assertAlmostEqual(signal, 0.98 * (1 - 10 / 1020) * (1 - 10 / 1010), places=6)


class Main(unittest.TestCase):
    def test_needs_its_environment(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_TEMP": "25"}):
            os.environ.pop("SIGNOFF_NETLIST", None)
            self.assertEqual(noise.main(["noise.py", folder]), 2)


if __name__ == "__main__":
    unittest.main()
