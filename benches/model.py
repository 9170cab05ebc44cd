"""Model bench: fits the column model to one burst of the transistor column at one corner, then runs the model
in Icarus and compares it with the same burst's rows at the five photocurrents that the fit does not use, both
as fitted and as shipped with its defaults.

A command bench of signoff (benches/model.sp assembled with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and
benches/model_logic.sp, the sequencer's transistor netlist alone, with $SIGNOFF_HEADER and the kit's cells; work
in $SIGNOFF_DIR). With a folder of an earlier run as its argument, and SIGNOFF_CORNER and SIGNOFF_TEMP set as
they were, it fits and checks again from that run's tables. `model.py collect FOLDER` gathers the fits of every
corner of a whole run into model/burstpixelcolumn_fit.svh, and `model.py table` writes the datasheet's table
from that file.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402
from readout import ReadoutError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model.sp"
LOGIC_DECK = ROOT / "benches" / "model_logic.sp"
# the sequencer's transistor netlist and its subcircuit
SEQUENCER = (ROOT / "build" / "sequencer_routed.sp", "sequencer_routed")
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = [ROOT / "model" / "burstpixelcolumn.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "model_tb.sv"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the five photocurrents of the check, by label
CHECK_LABELS = {3e-12: "3p", 50e-12: "50p", 2e-9: "2n", 70e-9: "70n", 600e-9: "600n"}


# deck

def photocurrents(deck_text):
    """The sixteen row photocurrents of the deck's .param cards (iN=), in row order."""
    values = {}
    for line in deck_text.splitlines():
        match = re.match(r"\.param\s+(.*)", line.strip())
        if not match:
            continue
        for name, value in re.findall(r"\bi(\d+)=(\S+)", match.group(1)):
            try:
                values[int(name)] = float(value)
            except ValueError:
                raise ReadoutError(f"photocurrent i{name}={value} is not a plain number") from None
    if sorted(values) != list(range(readout.ROWS)):
        raise ReadoutError(f"the deck names rows {sorted(values)}, not 0 to {readout.ROWS - 1}")
    return [values[row] for row in range(readout.ROWS)]


def split_rows(currents):
    """Row numbers of the fit and of the check. Every check photocurrent must be read exactly once, and the fit
    needs five or more rows of its own."""
    check = [row for row, current in enumerate(currents) if current in CHECK_LABELS]
    fit = [row for row, current in enumerate(currents) if current not in CHECK_LABELS]
    read = sorted(currents[row] for row in check)
    if read != sorted(CHECK_LABELS):
        raise ReadoutError(f"the check rows carry {read}, not each of {sorted(CHECK_LABELS)} once")
    if len(fit) < 5:
        raise ReadoutError(f"only {len(fit)} rows are left for the fit")
    return fit, check


def subcircuits(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def cards(lines):
    """The lines joined with their + continuations, comments and blank lines dropped."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def parameter_names(lines):
    """Names that the .param, .csparam and alterparam cards among the lines set, in lower case."""
    names = set()
    for card in cards(lines):
        match = re.match(r"(\.param|\.csparam|alterparam)\s+(.*)", card, re.I)
        if match:
            assignments = re.sub(r"\{[^}]*\}|'[^']*'", "", match.group(2))
            names.update(name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", assignments))
    return names


def flat_references(lines, netlist_text):
    """Node references into a listed cell that the netlist holds flat. An extracted cell's inner nodes are
    x1_n where its schematic has x1.n, so v(xcolumn.xcore.ota_in) becomes v(xcolumn.xcore_ota_in) when the
    netlist names a node xcore_ota_in, and stays as it is for a schematic."""
    names = set(re.findall(r"[\w.]+", netlist_text))

    def rename(match):
        parts = match.group(1).split(".")
        flat = "_".join(parts[1:])
        if len(parts) > 2 and flat in names:
            return f"v({parts[0]}.{flat})"
        return match.group(0)

    return [re.sub(r"v\((x[\w.]+)\)", rename, line, flags=re.I) if re.match(r"\s*\.ic\b", line, re.I) else line
            for line in lines]


def assemble(deck, header, netlist, root):
    """The deck with its includes inlined, the listed cells' own files dropped (the netlist holds them),
    $ROOT replaced, and the kit's header and the netlist put first. ngspice keeps the last definition of
    a parameter, so a deck that sets one of the header's parameters again would run at its own values,
    and fails here."""
    corner = parameter_names(Path(header).read_text().splitlines())
    listed = subcircuits(Path(netlist).read_text())
    body = []

    def inline(path):
        for line in Path(path).read_text().splitlines():
            match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if not match:
                body.append(line.replace("$ROOT", str(root)))
                continue
            target = (Path(path).parent / match.group(1).strip("\"'")).resolve()
            if not target.is_file():
                raise ReadoutError(f"{path}: no include {target}")
            if subcircuits(target.read_text()) & listed:
                continue
            inline(target)

    inline(deck)
    body = flat_references(body, Path(netlist).read_text())
    title = body.pop(0)
    redefined = parameter_names(body) & corner
    if redefined:
        raise ReadoutError(f"{deck} sets {', '.join(sorted(redefined))} after the corner's header; "
                           "take them from the header alone")
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def assemble_logic(deck, header, netlist, cell, library, root):
    """The sequencer's deck with the kit's cell library after the header and $SEQUENCER replaced by the
    netlist's subcircuit, which the netlist must hold."""
    if cell.lower() not in subcircuits(Path(netlist).read_text()):
        raise ReadoutError(f"{netlist} holds no subcircuit {cell}")
    if not Path(library).is_file():
        raise ReadoutError(f"no cell library {library}")
    lines = assemble(deck, header, netlist, root).replace("$SEQUENCER", cell).split("\n")
    return "\n".join(lines[:2] + [f".include {library}"] + lines[2:])


# fits

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def source_law(current, vp, n, i_s, i_dark, ut):
    """EKV source voltage of M1 with its gate fixed: V = VP - 2 n UT ln(exp(sqrt(I/IS)) - 1)."""
    return vp - 2 * n * ut * math.log(math.expm1(math.sqrt((current + i_dark) / i_s)))


def fit_line(x, y):
    """Least-squares slope and intercept."""
    if len(x) != len(y) or len(x) < 2:
        raise ReadoutError("a line fit needs two or more pairs")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise ReadoutError("a line fit needs two different abscissae")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def fit_source_law(currents, levels, ut):
    """VP, n, IS and the dark current of the source law that best fit the sense-node levels. For given IS and
    dark current the law is a line in VP and n, so a grid over the two logarithms, refined twice, finds them."""
    if len(currents) != len(levels) or len(currents) < 5:
        raise ReadoutError("the source-law fit needs five or more levels")

    def solve(log_is, log_dark):
        i_s, i_dark = 10 ** log_is, 10 ** log_dark
        terms = [-2 * ut * math.log(math.expm1(math.sqrt((i + i_dark) / i_s))) for i in currents]
        n, vp = fit_line(terms, levels)
        error = sum((vp + n * t - v) ** 2 for t, v in zip(terms, levels))
        return error, {"vp": vp, "n": n, "i_s": i_s, "i_dark": i_dark}

    best = None
    span_is, span_dark, centre = (-10.0, -3.0), (-17.0, -10.0), None
    for steps in (0.1, 0.01, 0.001):
        if centre:
            span_is = (centre[0] - 10 * steps, centre[0] + 10 * steps)
            span_dark = (centre[1] - 10 * steps, centre[1] + 10 * steps)
        count_is = round((span_is[1] - span_is[0]) / steps)
        count_dark = round((span_dark[1] - span_dark[0]) / steps)
        for a in range(count_is + 1):
            for b in range(count_dark + 1):
                point = (span_is[0] + a * steps, max(-17.0, span_dark[0] + b * steps))
                error, fitted = solve(*point)
                if best is None or error < best[0]:
                    best, centre = (error, fitted), point
    fitted = best[1]
    if fitted["n"] <= 0:
        raise ReadoutError(f"the source-law fit gives a slope factor of {fitted['n']:.3g}")
    return fitted


def settle_time(time, values, start, stop, tolerance):
    """Time from start after which the waveform stays within tolerance of its mean over the last fifth of
    start to stop."""
    final = readout.mean_between(time, values, stop - (stop - start) / 5, stop)
    if final == 0:
        raise ReadoutError("the settled value is zero")
    last = start
    for t, v in zip(time, values):
        if start <= t <= stop and abs(v / final - 1) > tolerance:
            last = t
    return last - start


# transistor runs

def sense_levels(table, high):
    """Each row's sense node at its signal sample and at its reference sample."""
    levels = []
    for row in range(readout.ROWS):
        found = readout.sample_levels(table, high, f"pd{row}")
        if len(found) != readout.ROWS:
            raise ReadoutError(f"{len(found)} rdr strobes, not {readout.ROWS}")
        levels.append(found[row])
    return levels


def corrected_levels(table, high):
    rows = readout.samples(table, high)
    if len(rows) != readout.ROWS:
        raise ReadoutError(f"{len(rows)} valid windows, not {readout.ROWS}")
    return rows


def fit(table, currents, fit_rows, temp_c):
    """Every parameter of the model from the fit rows of the burst."""
    high = readout.logic_level(table)
    time = readout.column(table, "time")
    vrdrl = readout.column(table, "vrdrl")[-1]
    ut = thermal_voltage(temp_c)
    levels = [sense_levels(table, high)[row] for row in fit_rows]
    rows = [corrected_levels(table, high)[row] for row in fit_rows]
    currents = [currents[row] for row in fit_rows]

    parameters = fit_source_law(currents, [signal for signal, _ in levels], ut)
    slope, intercept = fit_line(currents, [reference - vrdrl for _, reference in levels])
    parameters.update(vref=intercept, ron=-slope)
    gain, offset = fit_line([signal - reference for signal, reference in levels], [row["corrected"] for row in rows])
    parameters.update(gain=gain, voff=offset, temp_c=temp_c)

    en = readout.crossings(time, readout.column(table, "en"), high / 2, True)
    if len(en) != 1:
        raise ReadoutError(f"en rises {len(en)} times")
    supply = readout.column(table, "isupply")
    # The sequencer starts switching Cs and Cr 1.4 us after en (cycle 14 of its settling period), so the
    # bias is judged on the quiet stretch before that.
    parameters["tbias"] = settle_time(time, supply, en[0], en[0] + 1.3e-6, 0.05)
    parameters["iactive"] = readout.active_current(table, high)
    parameters["iactive_vddl"] = burst_mean_of_charge(table, high)
    parameters["vidle"] = idle_level(table, high)
    return parameters, vrdrl


def burst_edges(table, high):
    """en's rise, the first rdr rise, en's fall and the row period, from the two first rdr rises."""
    time = readout.column(table, "time")
    rises = readout.crossings(time, readout.column(table, "en"), high / 2, True)
    falls = readout.crossings(time, readout.column(table, "en"), high / 2, False)
    strobes = readout.crossings(time, readout.column(table, "rdr"), high / 2, True)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise ReadoutError(f"expected one burst, found en rising {len(rises)} and falling {len(falls)} times")
    if len(strobes) < 2 or not rises[0] < strobes[0] < strobes[1] < falls[0]:
        raise ReadoutError(f"{len(strobes)} rdr strobes, not two or more inside the burst")
    return rises[0], strobes[0], falls[0], strobes[1] - strobes[0]


def burst_mean_of_charge(table, high):
    """Mean vddl current of the column over its burst, from the charge that the deck integrates."""
    time, charge = readout.column(table, "time"), readout.column(table, "vddl_charge")
    rise, _, fall, _ = burst_edges(table, high)
    return (readout.value_at(time, charge, fall) - readout.value_at(time, charge, rise)) / (fall - rise)


def idle_level(table, high):
    """out 10 ns before the wake request, the level that it holds before the first burst."""
    time = readout.column(table, "time")
    wake = readout.crossings(time, readout.column(table, "wake_req"), high / 2, True)
    if len(wake) != 1:
        raise ReadoutError(f"wake_req rises {len(wake)} times, not once")
    return readout.value_at(time, readout.column(table, "out"), wake[0] - 10e-9)


def clamp_offset(table, high):
    """Largest distance of out from vrdrl 10 ns before each rdr strobe ends, late in the clamp's reset."""
    time, out, vrdrl = readout.column(table, "time"), readout.column(table, "out"), readout.column(table, "vrdrl")
    falls = readout.crossings(time, readout.column(table, "rdr"), high / 2, False)
    if len(falls) != readout.ROWS:
        raise ReadoutError(f"rdr falls {len(falls)} times, not {readout.ROWS}")
    return max(abs(readout.value_at(time, out, t - 10e-9) - readout.value_at(time, vrdrl, t - 10e-9)) for t in falls)


SLEEP_SUPPLIES = ("sleep_vdd", "sleep_vddl", "sleep_vrst", "sleep_vrdrh", "sleep_vrdrl")


def power_down(sleep):
    """The column's current in power-down from the run that never wakes: each supply's mean over the run's
    last microsecond, counted by magnitude as the power-down bench counts it, because vrdrl sinks what leaks
    from vrdrh."""
    time, high = readout.column(sleep, "time"), readout.logic_level(sleep)
    for name in ("wake_req", "en"):
        if readout.crossings(time, readout.column(sleep, name), high / 2, True):
            raise ReadoutError(f"{name} rises in the power-down run")
    if time[-1] < 3e-6:
        raise ReadoutError(f"the power-down run ends at {time[-1]:.3g} s, before 3 us")
    return sum(abs(readout.mean_between(time, readout.column(sleep, name), time[-1] - 1e-6, time[-1]))
               for name in SLEEP_SUPPLIES)


def logic_currents(logic, burst):
    """The sequencer's mean vddl current in sleep and over a whole burst, from its run alone. That run holds
    the settling period and one row period, so the stretch from en to the first rdr counts once and the row
    period counts for the rest of the column's burst (en rise, first rdr, en fall, row period)."""
    time, high = readout.column(logic, "time"), readout.logic_level(logic)
    current = readout.column(logic, "ilogic")
    edges = {name: readout.crossings(time, readout.column(logic, name), high / 2, True)
             for name in ("rst_n", "wake_req", "en", "rdr")}
    if any(len(edges[name]) != 1 for name in ("rst_n", "wake_req", "en")) or len(edges["rdr"]) < 2:
        raise ReadoutError("the sequencer's run needs one reset release, request and en rise and two rdr rises, "
                           f"not {', '.join(f'{len(v)} {k}' for k, v in edges.items())}")
    rise, first, fall, period = burst
    (en,), strobes = edges["en"], edges["rdr"]
    for name, alone, column in (("en to the first rdr", strobes[0] - en, first - rise),
                                ("the row period", strobes[1] - strobes[0], period)):
        if abs(alone - column) > 20e-9:
            raise ReadoutError(f"{name} is {1e6 * alone:.3f} us for the sequencer alone, {1e6 * column:.3f} us "
                               "in the column")
    sleep = readout.mean_between(time, current, edges["rst_n"][0] + 100e-9, edges["wake_req"][0])
    start = readout.mean_between(time, current, en, strobes[0])
    row = readout.mean_between(time, current, strobes[0], strobes[1])
    return sleep, (start * (first - rise) + row * (fall - first)) / (fall - rise)


def model_corrected(parameters, current, vrdrl):
    """The model's vrdrl - out for one photocurrent, as model/burstpixelcolumn.sv computes it."""
    p = parameters
    signal = source_law(current, p["vp"], p["n"], p["i_s"], p["i_dark"], thermal_voltage(p["temp_c"]))
    reference = vrdrl + p["vref"] - current * p["ron"]
    return p["gain"] * (signal - reference) + p["voff"]


# model in Icarus

PARAMETER_NAMES = {"vp": "VP", "n": "N", "i_s": "IS", "i_dark": "IDARK", "temp_c": "TEMP_C", "vref": "VREF",
                   "ron": "RON", "gain": "GAIN", "voff": "VOFF", "vidle": "VIDLE", "tbias": "TBIAS",
                   "iactive": "IACTIVE", "iactive_vddl": "IACTIVE_VDDL", "ilogic_active": "ILOGIC_ACTIVE",
                   "ilogic_sleep": "ILOGIC_SLEEP", "isleep": "ISLEEP"}


def parameter_list(parameters, corner):
    """The parameter overrides that the model testbench includes, or none for the shipped defaults."""
    if parameters is None:
        return "// No overrides: the model runs with its shipped defaults.\n"
    lines = [f"// Generated by benches/model.py from the transistor column at {corner}."]
    lines += [f"    .{PARAMETER_NAMES[key]}({parameters[key]:.9e})," for key in PARAMETER_NAMES]
    lines[-1] = lines[-1].rstrip(",")
    return "\n".join(lines) + "\n"


def read_model_windows(text):
    """The model testbench's valid windows: [(rise_s, fall_s, corrected_v)], and its wake edge."""
    wake, windows = None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "wake_ns" and len(words) == 2:
                wake = float(words[1]) * 1e-9
            elif words[0] == "window" and len(words) == 9:
                windows.append((float(words[2]) * 1e-9, float(words[4]) * 1e-9, float(words[6])))
        except ValueError:
            raise ReadoutError(f"model testbench: cannot read '{line}'") from None
    if wake is None:
        raise ReadoutError("model testbench: no wake edge")
    if len(windows) != readout.ROWS:
        raise ReadoutError(f"model testbench: {len(windows)} valid windows, not {readout.ROWS}")
    return wake, windows


def read_model_supply(text):
    """The model testbench's burst, en rising to en falling, and every change of idd: (rise_s, fall_s,
    [(time_s, idd_a)])."""
    edges, changes = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("en_ns", "idd_ns"):
            continue
        try:
            if words[0] == "en_ns" and len(words) == 3 and words[1] in ("rise", "fall"):
                if words[1] in edges:
                    raise ReadoutError(f"model testbench: en makes more than one {words[1]}")
                edges[words[1]] = float(words[2]) * 1e-9
            elif words[0] == "idd_ns" and len(words) == 3:
                changes.append((float(words[1]) * 1e-9, float(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise ReadoutError(f"model testbench: cannot read '{line}'") from None
    if set(edges) != {"rise", "fall"} or edges["fall"] <= edges["rise"]:
        raise ReadoutError(f"model testbench: en edges {edges}, not one rise and a later fall")
    if not changes or changes[0][0] > edges["rise"]:
        raise ReadoutError("model testbench: idd is not known when en rises")
    if any(later < earlier for (earlier, _), (later, _) in zip(changes, changes[1:])):
        raise ReadoutError("model testbench: idd changes out of time order")
    return edges["rise"], edges["fall"], changes


def step_mean(changes, start, stop):
    """Time average from start to stop of a waveform that holds each value until its next change."""
    if not start < stop or not changes or changes[0][0] > start:
        raise ReadoutError(f"no level known over {start:.4g} to {stop:.4g} s")
    area = 0.0
    for (time, value), (following, _) in zip(changes, changes[1:] + [(math.inf, None)]):
        low, high = max(time, start), min(following, stop)
        if high > low:
            area += value * (high - low)
    return area / (stop - start)


def run_model(folder, parameters, corner, currents, levels):
    """One burst of the model in Icarus with the given parameters (None for its defaults); returns what the
    testbench printed. levels are vrst, vrdrh and vrdrl."""
    folder.mkdir(exist_ok=True)
    (folder / "model_parameters.svh").write_text(parameter_list(parameters, corner))
    (folder / "model_stimulus.txt").write_text("\n".join(f"{v:.9e}" for v in list(levels) + currents) + "\n")
    binary = folder / "model_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(binary)]
                                 + [str(path) for path in MODEL_SOURCES], capture_output=True, text=True)
    if compile_run.returncode:
        raise ReadoutError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "model_tb.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode:
        raise ReadoutError(f"vvp failed:\n{simulation.stdout}{simulation.stderr}")
    return simulation.stdout


# comparison

def errors_by_label(currents, model, transistors):
    """Worst absolute difference at each check photocurrent, over the rows that carry it."""
    if not len(currents) == len(model) == len(transistors):
        raise ReadoutError("model and transistors read different numbers of rows")
    worst = {}
    for current, a, b in zip(currents, model, transistors):
        label = CHECK_LABELS.get(current)
        if label is None:
            raise ReadoutError(f"{current:.4g} A is not a check photocurrent")
        worst[label] = max(worst.get(label, 0.0), abs(a - b))
    missing = set(CHECK_LABELS.values()) - set(worst)
    if missing:
        raise ReadoutError(f"no row at {', '.join(sorted(missing))}")
    return worst


def model_rows(printed, currents, parameters, vrdrl):
    """The model's corrected level in each valid window, checked against its equations where they are known."""
    wake, windows = read_model_windows(printed)
    if parameters is not None:
        for current, window in zip(currents, windows):
            expected = model_corrected(parameters, current, vrdrl)
            if abs(window[2] - expected) > 1e-5:
                raise ReadoutError(f"the model in Icarus reads {window[2]:.6f} V at {current:.3g} A, its equations "
                                   f"{expected:.6f} V")
    return wake, windows


def model_active(printed):
    rise, fall, changes = read_model_supply(printed)
    return step_mean(changes, rise, fall)


def bench(folder, corner, temp_c, deck_text):
    currents = photocurrents(deck_text)
    fit_rows, check_rows = split_rows(currents)
    table = readout.read_table(folder / "model_burst.dat")
    high = readout.logic_level(table)
    parameters, vrdrl = fit(table, currents, fit_rows, temp_c)
    parameters["isleep"] = power_down(readout.read_table(folder / "model_sleep.dat"))
    parameters["ilogic_sleep"], parameters["ilogic_active"] = logic_currents(
        readout.read_table(folder / "model_logic.dat"), burst_edges(table, high))
    write_fit(folder / "model_fit.txt", parameters, corner)

    rows = corrected_levels(table, high)
    fit_errors = [model_corrected(parameters, currents[row], vrdrl) - rows[row]["corrected"] for row in fit_rows]
    check_currents = [currents[row] for row in check_rows]
    transistors = [rows[row]["corrected"] for row in check_rows]
    # the macro's burst: the column's own supplies, vddl included, and the sequencer's vddl
    column_active = parameters["iactive"] + parameters["iactive_vddl"] + parameters["ilogic_active"]
    levels = [readout.column(table, name)[-1] for name in ("vrst", "vrdrh", "vrdrl")]

    # the model as fitted here, then as shipped
    printed = run_model(folder, parameters, corner, currents, levels)
    wake, windows = model_rows(printed, currents, parameters, vrdrl)
    worst = errors_by_label(check_currents, [windows[row][2] for row in check_rows], transistors)
    fitted_active = model_active(printed)
    shipped_printed = run_model(folder / "shipped", None, corner, currents, levels)
    _, shipped_windows = model_rows(shipped_printed, currents, None, vrdrl)
    shipped = errors_by_label(check_currents, [shipped_windows[row][2] for row in check_rows], transistors)
    shipped_active = model_active(shipped_printed)

    time = readout.column(table, "time")
    wake_edges = readout.crossings(time, readout.column(table, "wake_req"), high / 2, True)
    if len(wake_edges) != 1:
        raise ReadoutError(f"wake_req rises {len(wake_edges)} times")
    first = rows[0]["rise"] - wake_edges[0]
    model_first = windows[0][0] - wake
    starts = [row["rise"] for row in rows]
    drift = readout.start_drift(table, high, readout.PIXEL_NODES)

    figures = [("max_error_mv", 1000 * max(worst.values()))]
    figures += [(f"error_{label}_mv", 1000 * worst[label]) for label in CHECK_LABELS.values()]
    figures += [("fit_max_error_mv", 1000 * max(map(abs, fit_errors))),
                ("vp_v", parameters["vp"]), ("n", parameters["n"]), ("is_na", 1e9 * parameters["i_s"]),
                ("idark_fa", 1e15 * parameters["i_dark"]), ("vref_mv", 1000 * parameters["vref"]),
                ("ron_kohm", 1e-3 * parameters["ron"]), ("gain", parameters["gain"]),
                ("voff_mv", 1000 * parameters["voff"]), ("tbias_us", 1e6 * parameters["tbias"]),
                ("active_ua", 1e6 * column_active), ("column_active_ua", 1e6 * parameters["iactive"]),
                ("column_vddl_ua", 1e6 * parameters["iactive_vddl"]),
                ("logic_active_ua", 1e6 * parameters["ilogic_active"]),
                ("logic_sleep_ua", 1e6 * parameters["ilogic_sleep"]), ("sleep_na", 1e9 * parameters["isleep"]),
                ("idle_v", parameters["vidle"]), ("clamp_offset_mv", 1000 * clamp_offset(table, high)),
                ("check_active_ua", 1e6 * column_active), ("model_active_ua", 1e6 * fitted_active),
                ("active_mismatch_pct", 100 * abs(fitted_active / column_active - 1)),
                ("shipped_error_mv", 1000 * max(shipped.values())),
                ("shipped_active_ua", 1e6 * shipped_active),
                ("shipped_active_mismatch_pct", 100 * abs(shipped_active / column_active - 1)),
                ("first_valid_us", 1e6 * first), ("wake_error_ns", 1e9 * abs(model_first - first)),
                ("row_us", 1e6 * max(b - a for a, b in zip(starts, starts[1:]))),
                ("start_drift_mv", 1000 * drift)]
    return figures


# fitted parameters of every corner

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
FIT_FILE = ROOT / "model" / "burstpixelcolumn_fit.svh"


def write_fit(path, parameters, corner):
    lines = [f"corner {corner}"] + [f"{PARAMETER_NAMES[key]} {parameters[key]:.9e}" for key in PARAMETER_NAMES]
    path.write_text("\n".join(lines) + "\n")


def read_fit(path):
    """One corner's fit as the bench wrote it: (corner, {NAME: value}), every parameter present once."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no fit")
    corner, values = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReadoutError(f"{path}:{number}: cannot read '{line}'")
        if words[0] == "corner":
            corner = words[1]
            continue
        if words[0] not in PARAMETER_NAMES.values() or words[0] in values:
            raise ReadoutError(f"{path}:{number}: unknown or repeated parameter {words[0]}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ReadoutError(f"{path}:{number}: {words[1]} is not a number") from None
    missing = set(PARAMETER_NAMES.values()) - set(values)
    if corner is None or missing:
        raise ReadoutError(f"{path}: no corner line or missing {', '.join(sorted(missing))}")
    return corner, values


def fit_file_text(fits, source):
    """The committed include of every corner's fit. fits maps each corner to its {NAME: value}."""
    lines = ["// Generated by `python3 benches/model.py collect` from the model bench's fits; do not edit by hand.",
             f"// Source: {source}.",
             "// One macro per parameter and corner; the model's defaults are the tt ones."]
    for corner in CORNERS:
        lines.append("")
        for name in PARAMETER_NAMES.values():
            lines.append(f"`define BURSTPIXELCOLUMN_{corner.upper()}_{name} {fits[corner][name]:.9e}")
    return "\n".join(lines) + "\n"


def read_fit_file(text):
    """{corner: {NAME: value}} from the committed include; every corner and parameter must be there."""
    fits = {corner: {} for corner in CORNERS}
    for line in text.splitlines():
        match = re.match(r"`define BURSTPIXELCOLUMN_(\w+) (\S+)$", line.strip())
        if not match:
            continue
        entry = next(((corner, name) for corner in CORNERS for name in PARAMETER_NAMES.values()
                      if match.group(1) == f"{corner.upper()}_{name}"), None)
        if entry is None or entry[1] in fits[entry[0]]:
            raise ReadoutError(f"fit file: unknown or repeated entry '{line.strip()}'")
        try:
            fits[entry[0]][entry[1]] = float(match.group(2))
        except ValueError:
            raise ReadoutError(f"fit file: '{line.strip()}' is not a number") from None
    for corner, values in fits.items():
        missing = set(PARAMETER_NAMES.values()) - set(values)
        if missing:
            raise ReadoutError(f"fit file: {corner} lacks {', '.join(sorted(missing))}")
    return fits


def collect(run_folder, source):
    """The fit of every corner from a whole run's model folder (one subfolder per corner)."""
    fits = {}
    for corner in CORNERS:
        found, values = read_fit(Path(run_folder) / corner / "model_fit.txt")
        if found != corner:
            raise ReadoutError(f"{run_folder}/{corner}/model_fit.txt holds the fit of {found}")
        fits[corner] = values
    return fit_file_text(fits, source)


# rows of the datasheet's table: label, parameter, scale, format
TABLE_ROWS = [("VP (V)", "VP", 1, "{:.4f}"), ("N", "N", 1, "{:.4f}"), ("IS (nA)", "IS", 1e9, "{:.2f}"),
              ("IDARK (fA)", "IDARK", 1e15, "{:.0f}"), ("VREF (mV)", "VREF", 1e3, "{:.2f}"),
              ("RON (kohm)", "RON", 1e-3, "{:.2f}"), ("GAIN", "GAIN", 1, "{:.5f}"), ("VOFF (mV)", "VOFF", 1e3, "{:.2f}"),
              ("VIDLE (V), out before the first burst", "VIDLE", 1, "{:.4f}"),
              ("TBIAS (us)", "TBIAS", 1e6, "{:.3f}"),
              ("IACTIVE (uA), column from vdd, vrst, vrdrh and vrdrl in a burst", "IACTIVE", 1e6, "{:.2f}"),
              ("IACTIVE_VDDL (uA), column's level shifters from vddl in a burst", "IACTIVE_VDDL", 1e6, "{:.3f}"),
              ("ILOGIC_ACTIVE (uA), sequencer from vddl in a burst", "ILOGIC_ACTIVE", 1e6, "{:.3f}"),
              ("ILOGIC_SLEEP (uA), sequencer from vddl in sleep, clock running", "ILOGIC_SLEEP", 1e6, "{:.3f}"),
              ("ISLEEP (pA), column in power-down, every supply", "ISLEEP", 1e12, "{:.1f}")]

TABLE_NOTE = ("Every current leaves the photocurrents out. The model's idd is IACTIVE + IACTIVE_VDDL + ILOGIC_ACTIVE "
              "while en is high and ISLEEP + ILOGIC_SLEEP otherwise. IACTIVE_VDDL comes from the column with its "
              "sequencer co-simulated, and both ILOGIC figures from a separate run of the sequencer's transistor "
              "netlist alone, with 20 fF on each output. ISLEEP is the mean over the last microsecond of a dark 4 us "
              "run with reset released and no request, as the power-down bench takes it, each supply counted by "
              "magnitude.")


def table_text(fits, source):
    lines = [f".. Generated by `python3 benches/model.py table` from model/burstpixelcolumn_fit.svh ({source}).",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - Parameter"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, name, scale, form in TABLE_ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(fits[corner][name] * scale)}" for corner in CORNERS]
    return "\n".join(lines + ["", TABLE_NOTE]) + "\n"


def simulate(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    kit = os.environ.get("PDK_ROOT")
    if not header or not netlist or not kit:
        raise ReadoutError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    (folder / "model.sp").write_text(assemble(DECK, header, netlist, ROOT))
    sequencer, cell = SEQUENCER
    (folder / "model_logic.sp").write_text(assemble_logic(LOGIC_DECK, header, sequencer, cell,
                                                          Path(kit) / CELL_LIBRARY, ROOT))
    # The column's burst and the sequencer alone are independent, so they run side by side, one
    # ngspice thread each; the sequencer's run is the longer by about four times.
    runs = []
    for deck, tables in (("model_logic", ("model_logic.dat",)), ("model", ("model_burst.dat", "model_sleep.dat"))):
        for table in tables:
            (folder / table).unlink(missing_ok=True)
        log = open(folder / f"{deck}_run.log", "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)))
    codes = [(deck, run.wait()) for deck, _, run in runs]
    for _, log, _ in runs:
        log.close()
    for deck, code in codes:
        if code:
            raise ReadoutError(f"ngspice exited with {code}, see {folder / f'{deck}_run.log'}")


def main(argv):
    if len(argv) >= 2 and argv[1] in ("collect", "table"):
        return tool(argv)
    if len(argv) > 2:
        print("usage: model.py [FOLDER of an earlier run] | collect RUN_FOLDER SOURCE | table SOURCE", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not folder.is_dir():
        print(f"model: no folder {folder}", file=sys.stderr)
        return 2
    corner, temperature = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not corner or not temperature:
        print("model: SIGNOFF_CORNER and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        temp_c = float(temperature)
        if len(argv) == 1:
            simulate(folder)
        figures = bench(folder, corner, temp_c, DECK.read_text())
    except (ReadoutError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def tool(argv):
    """collect RUN_FOLDER SOURCE writes the fit file from a whole run, table SOURCE writes the datasheet's
    table from the fit file. SOURCE names the run in the generated file's header."""
    try:
        if argv[1] == "collect" and len(argv) == 4:
            FIT_FILE.write_text(collect(argv[2], argv[3]))
        elif argv[1] == "table" and len(argv) == 3:
            fits = read_fit_file(FIT_FILE.read_text())
            (ROOT / "doc" / "model_fit.rst").write_text(table_text(fits, argv[2]))
        else:
            print("usage: model.py collect RUN_FOLDER SOURCE | table SOURCE", file=sys.stderr)
            return 2
    except (ReadoutError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
