"""Temporal noise of one corrected sample, from the spectra and AC tables of benches/noise.sp."""

import math
import os
import re
import struct
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DECK = Path(__file__).with_suffix(".sp")
CURRENTS = {"1p": 1e-12, "1n": 1e-9, "1u": 1e-6}

# Row timing at 10 MHz (datasheet, Operation). s1 opens at cycle 7 and s2 at cycle 12. cl opens at
# cycle 14, and a consumer samples out at the latest when valid falls, at cycle 24.
SIGNAL_TO_REFERENCE = 500e-9
CLAMP_TO_SAMPLE = 1.0e-6

# output and test currents of each state's runs
OUTPUTS = {"signal": "xcore_xsampler_cs", "reference": "xcore_xsampler_cr", "valid": "out", "clamp": "frozen"}
TESTS = {"signal": {"m1", "m3", "s1", "sink", "kick"}, "reference": {"m1", "m3", "s2", "sink", "kick"},
         "valid": {"m3", "sink", "kick", "rr", "cl", "s2", "rs", "rz", "input"},
         "clamp": {"m3", "sink", "kick", "rs", "cl", "s1", "rr", "rz", "input"}}

# A corrected sample is the difference of two samples, and each noise source has a role in it. A
# common source is one process in both, so the two cancel below about 1/interval. The reset and a
# conducting switch are separate, because the reset clears the sense node between the samples and
# the switch is open in the other one. An open switch on a floating node counts with what it adds
# over the time since the node was last driven.
COMMON = {"m3", "sink", "kick"}
FLOATING = {"clamp": (600e-9, {"s1", "rr", "rz"}), "valid": (1.0e-6, {"cl", "s2", "rs", "rz"})}
PROBES = {"input"}

# what stays of a transistor whose channel noise comes from a test current
KEPT = {"1overf", "igs", "igd", "igb"}


class NoiseError(Exception):
    pass


def canonical(net):
    """One spelling for a net of the schematic (xcore.xpixel.src) and of the extraction (xcore.xpixel_src)."""
    return "0" if net.lower() in ("0", "gnd") else net.lower().replace(".", "_")


# files

def read_raw(path):
    """An ngspice binary raw file of real vectors: {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise NoiseError(f"{path}: no binary section")
    header = data[:mark].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise NoiseError(f"{path}: not a real plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    body = data[mark + len(b"Binary:\n"):]
    if len(names) != count or points < 2 or len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(names)} names and {len(body)} bytes for {count} vectors of {points} points")
    values = struct.unpack(f"<{count * points}d", body)
    return {name: list(values[number::count]) for number, name in enumerate(names)}


def read_ac(path):
    """A wrdata table of complex node voltages: (frequencies, {canonical node: [complex]})."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "frequency" or len(lines[0]) % 2 == 0:
        raise NoiseError(f"{path}: not a table of complex voltages")
    names = lines[0][1::2]
    if names != lines[0][2::2] or not all(re.fullmatch(r"v\([^()]+\)", name) for name in names):
        raise NoiseError(f"{path}: the columns are not real and imaginary pairs of node voltages")
    frequencies, columns = [], {canonical(name[2:-1]): [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if len(row) != len(lines[0]) or not all(map(math.isfinite, row)):
            raise NoiseError(f"{path}:{number}: {len(row)} values, or one not finite, under {len(lines[0])} names")
        frequencies.append(row[0])
        for name, real, imaginary in zip(columns, row[1::2], row[2::2]):
            columns[name].append(complex(real, imaginary))
    return frequencies, columns


def read_op(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise NoiseError(f"{path}: unparsed line '{line}'")
        found[match[1].lower()] = float(match[2])
    return found


# netlist

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def _instance(line):
    """Name, nets and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), words[1:-1], words[-1].lower()


def transistors(deck_text, cells_text):
    """{device path as ngspice names it (xcore.x21): (drain, gate, source) as canonical nets}."""
    subcircuits, inside = {}, None
    for line in _logical_lines(cells_text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            subcircuits[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0][0] in "xX":
            subcircuits[inside][1].append(line)
    top, control = [], False
    for line in _logical_lines(deck_text):
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if not control and first[0] == "x":
            top.append(line)
    found = {}

    def expand(lines, prefix, nets_of):
        for line in lines:
            name, nets, cell = _instance(line)
            path, nets = prefix + name, [nets_of(net) for net in nets]
            if cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(nets):
                    raise NoiseError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
                outer = dict(zip((port.lower() for port in ports), nets))
                expand(body, path + ".", lambda net, outer=outer, path=path: outer.get(net.lower(), f"{path}.{net.lower()}"))
            elif re.fullmatch(r"sky130_fd_pr__[np]fet\w*", cell):
                if len(nets) != 4:
                    raise NoiseError(f"{path}: a transistor with {len(nets)} nets")
                found[path] = tuple(canonical(net) for net in nets[:3])

    expand(top, "", lambda net: net.lower())
    if not found:
        raise NoiseError("the netlist holds no transistor")
    return found


def test_currents(deck_text):
    """{test name: (from net, to net)} of the deck's Itest_ sources."""
    tests = {}
    for line in _logical_lines(deck_text):
        match = re.match(r"(?i)itest_(\w+)\s+(\S+)\s+(\S+)\s", line)
        if match:
            tests[match[1].lower()] = (canonical(match[2]), canonical(match[3]))
    if not tests:
        raise NoiseError("the deck has no test currents")
    return tests


# integration

def integrate(frequencies, density):
    """Integral of a spectral density, taken as a power law between points as ngspice does."""
    total = 0.0
    for f1, f2, p1, p2 in zip(frequencies, frequencies[1:], density, density[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (f2 - f1) * (p1 + p2) / 2
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
    return total


def _excess(phase):
    """phase - sin(phase), without the cancellation at small phases."""
    return phase - math.sin(phase) if phase > 1e-2 else phase ** 3 / 6 - phase ** 5 / 120 + phase ** 7 / 5040


def decorrelated(frequencies, density, interval):
    """Integral of density (1 - cos(2 pi f interval)). The weight is averaged over each step, so that
    the steps of a log sweep, which grow far beyond 1/interval, do not alias it."""
    total = 0.0
    for k, (f1, f2) in enumerate(zip(frequencies, frequencies[1:])):
        phase1, phase2 = 2 * math.pi * f1 * interval, 2 * math.pi * f2 * interval
        weight = (_excess(phase2) - _excess(phase1)) / (phase2 - phase1)
        total += integrate([f1, f2], density[k:k + 2]) * weight
    return total


# one state

def _same_sweep(frequencies, reference, where):
    if len(frequencies) != len(reference) or any(abs(a / b - 1) > 1e-6 for a, b in zip(frequencies, reference)):
        raise NoiseError(f"{where}: another frequency sweep than the noise run's")


def role(kind, test):
    """common, separate, or the interval over which an open switch adds noise to a floating node."""
    if test in COMMON:
        return "common"
    interval, floating = FLOATING.get(kind, (None, ()))
    return interval if test in floating else "separate"


def sources(state, folder, devices, tests, current, temperature):
    """{(kind, name, test, role): spectral density at the state's output (V^2/Hz)} and the frequencies.
    The channel noise of a transistor that lies across a test current is taken from that test, the
    rest from ngspice."""
    spectra = read_raw(folder / f"{state}.raw")
    frequencies = spectra.pop("frequency", None)
    if not frequencies or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError(f"{state}.raw: no increasing frequency")
    kind = state.split("_")[0]
    output = OUTPUTS[kind]
    kt = BOLTZMANN * temperature
    result = {}

    def add(key, density):
        result[key] = [a + b for a, b in zip(result.get(key, [0.0] * len(density)), density)]

    # tests that ran in this state, and the transistors that they stand for
    tables = {table.stem[len(state) + 1:]: table for table in folder.glob(f"{state}_*.dat")}
    if set(tables) != TESTS[kind] or not TESTS[kind] <= set(tests):
        raise NoiseError(f"{state}: test currents {' '.join(sorted(tables))}, not {' '.join(sorted(TESTS[kind]))}")
    replaced = {}
    for test, table in sorted(tables.items()):
        if test in PROBES:
            continue
        start, end = tests[test]
        spanned = [path for path, (drain, _, source) in devices.items() if {drain, source} == {start, end}]
        if not spanned:
            raise NoiseError(f"test current {test} lies across no transistor")
        replaced.update(dict.fromkeys(spanned, test))
        ac_frequencies, nodes = read_ac(table)
        _same_sweep(ac_frequencies, frequencies, table.name)
        if output not in nodes or start not in nodes or end not in nodes:
            raise NoiseError(f"{table.name}: no column for {output}, {start} or {end}")
        resistance = abs((nodes[end][0] - nodes[start][0]).real)
        if not resistance > 0:
            raise NoiseError(f"{table.name}: no resistance across {test}")
        transfer = [abs(value) ** 2 for value in nodes[output]]

        # In its log state the reset transistor carries the photocurrent and the sense node's leakage.
        # It runs from weak inversion (gamma 1/2 on its source conductance, which is 2qI) to strong
        # inversion (gamma 2/3) at 1 uA.
        channel, carried = 4 * kt / resistance, current
        if test == "m1" and kind != "reference":
            carried = max(current, kt / CHARGE / resistance)
            channel *= 2 / 3 - kt / CHARGE / resistance / carried / 6
        add(("test", test, test, role(kind, test)), [channel * value for value in transfer])
        if test == "m1":
            add(("photodiode", "", test, "separate"), [2 * CHARGE * carried * value for value in transfer])

    resistors_heard = False
    for name, values in spectra.items():
        if name == "onoise_spectrum" or name.startswith("inoise"):
            continue
        density = [value * value for value in values]
        mos = re.fullmatch(r"onoise\.m\.(.+?)\.msky130_fd_pr__\w+?(?:\.(\w+))?", name)
        resistor = re.fullmatch(r"onoise_r\.(.+)\.(\w+?)(_thermal|_1overf)?", name)
        if mos:
            path, part = mos[1], mos[2]
            if part is None:
                continue
            if path not in devices:
                raise NoiseError(f"{state}.raw: {name} is no transistor of the netlist")
            drain, _, source = devices[path]
            if path in replaced:
                if part in KEPT:
                    add(("kept", path, replaced[path], role(kind, replaced[path])), density)
                continue
            if part == "id" and drain == source:
                continue
            key = ("device", path, "", "common")
        elif resistor:
            if resistor[3]:
                continue
            resistors_heard = resistors_heard or integrate(frequencies, density) > 0
            key = ("device", resistor[1], "", "common")
        else:
            raise NoiseError(f"{state}.raw: unknown noise vector {name}")
        if not all(math.isfinite(value) and value >= 0 for value in density):
            raise NoiseError(f"{state}.raw: {name} is negative or not a number, and no test current covers it")
        add(key, density)
    if not resistors_heard:
        raise NoiseError(f"{state}.raw: the poly resistors make no noise")
    return frequencies, result


def pair(frequencies, first, second, interval, first_gain=1.0, second_gain=1.0):
    """{source: variance} of g1 x1 - g2 x2, where the samples x1 and x2 lie interval apart."""
    variances = {}
    empty = [0.0] * len(frequencies)
    for key in {**first, **second}:
        a = [first_gain ** 2 * value for value in first.get(key, empty)]
        b = [second_gain ** 2 * value for value in second.get(key, empty)]
        if key[-1] == "common":
            difference = [(math.sqrt(x) - math.sqrt(y)) ** 2 for x, y in zip(a, b)]
            shared = [math.sqrt(x * y) for x, y in zip(a, b)]
            variances[key] = integrate(frequencies, difference) + 2 * decorrelated(frequencies, shared, interval)
        elif key[-1] == "separate":
            variances[key] = integrate(frequencies, a) + integrate(frequencies, b)
        else:
            variances[key] = 2 * decorrelated(frequencies, a, key[-1]) + 2 * decorrelated(frequencies, b, key[-1])
    return variances


# the column

def capacitance(folder, state):
    """Capacitance of ota_in, from the 1 A probe at the sweep's point nearest 10 kHz."""
    frequencies, nodes = read_ac(folder / f"{state}_input.dat")
    k = min(range(len(frequencies)), key=lambda n: abs(math.log(frequencies[n] / 1e4)))
    impedance = nodes["xcore_ota_in"][k]
    if not impedance.imag < 0:
        raise NoiseError(f"{state}_input.dat: ota_in is not capacitive at 10 kHz")
    return -1 / (2 * math.pi * frequencies[k] * impedance.imag), nodes, k


def chain_gains(folder):
    """Gains of the signal and reference samples to the corrected output. Cs, then Cr, share their
    charge with ota_in, which Cr finds still at the level that Cs left."""
    own, _, _ = capacitance(folder, "open")
    with_signal, _, _ = capacitance(folder, "clamp")
    with_reference, nodes, k = capacitance(folder, "valid")
    signal_share, reference_share = 1 - own / with_signal, 1 - own / with_reference
    if not 0.5 < signal_share < 1 or not 0.5 < reference_share < 1:
        raise NoiseError(f"ota_in takes an unlikely share of the sample ({own:.3g} F against {with_signal:.3g} F)")
    buffered = abs(nodes["out"][k] / nodes["xcore_ota_in"][k])
    return buffered * reference_share * signal_share, buffered * reference_share


def check_bias(folder):
    for path in sorted(folder.glob("*.op")):
        sink = read_op(path).get("i(vsink)")
        if sink is None or not 3e-6 < sink < 20e-6:
            raise NoiseError(f"{path.name}: column sink at {sink} A, so the bias did not start")


def estimate(folder, netlist, temperature):
    deck = DECK.read_text()
    devices, tests = transistors(deck, Path(netlist).read_text()), test_currents(deck)
    check_bias(folder)
    signal_gain, reference_gain = chain_gains(folder)

    frequencies, valid = sources("valid", folder, devices, tests, CURRENTS["1n"], temperature)
    clamp_frequencies, clamp = sources("clamp", folder, devices, tests, CURRENTS["1n"], temperature)
    _same_sweep(clamp_frequencies, frequencies, "clamp.raw")
    readout = pair(frequencies, clamp, valid, CLAMP_TO_SAMPLE)
    readout_total = sum(readout.values())

    figures, contributors = [], {"readout": readout}
    for label, current in CURRENTS.items():
        signal_frequencies, signal = sources(f"signal_{label}", folder, devices, tests, current, temperature)
        reference_frequencies, reference = sources(f"reference_{label}", folder, devices, tests, current, temperature)
        _same_sweep(signal_frequencies, frequencies, f"signal_{label}.raw")
        _same_sweep(reference_frequencies, frequencies, f"reference_{label}.raw")
        pixel = pair(frequencies, signal, reference, SIGNAL_TO_REFERENCE, signal_gain, reference_gain)
        contributors[label] = pixel
        sense = sum(value for key, value in pixel.items() if key[2] == "m1")
        switches = sum(value for key, value in pixel.items() if key[2] in ("s1", "s2"))
        column = sum(pixel.values()) - sense - switches
        total = sum(pixel.values()) + readout_total
        if min(sense, switches, column, readout_total) < 0:
            raise NoiseError(f"{label}: a share of the variance came out negative")
        figures += [(f"noise_{label}_uv", 1e6 * math.sqrt(total)),
                    (f"sense_node_{label}_uv", 1e6 * math.sqrt(sense)),
                    (f"column_{label}_uv", 1e6 * math.sqrt(column)),
                    (f"sampling_switches_{label}_uv", 1e6 * math.sqrt(switches))]
    figures += [("readout_uv", 1e6 * math.sqrt(readout_total)), ("chain_gain", reference_gain)]
    return figures, describe(contributors, devices)


def describe(contributors, devices, count=15):
    """The largest sources of each pair, for the run folder, transistors with drain, gate and source."""
    lines = []
    for label, variances in contributors.items():
        lines.append(f"{label}: {1e6 * math.sqrt(max(sum(variances.values()), 0)):.1f} uV")
        for (kind, name, test, _), value in sorted(variances.items(), key=lambda item: -abs(item[1]))[:count]:
            source = {"device": name, "test": f"{test} channel", "kept": f"{name} ({test})"}.get(kind, kind)
            nets = " ".join(devices.get(name, ()))
            lines.append(f"  {source:24s} {math.copysign(1e6 * math.sqrt(abs(value)), value):9.1f} uV  {nets}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) > 2:
        print("usage: noise.py [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    netlist, temperature = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_TEMP")
    if not folder.is_dir() or not netlist or temperature is None:
        print(f"noise: needs a run folder ({folder}), $SIGNOFF_NETLIST and $SIGNOFF_TEMP", file=sys.stderr)
        return 2
    try:
        figures, contributors = estimate(folder, netlist, float(temperature) + 273.15)
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    (folder / "contributors.txt").write_text(contributors)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
