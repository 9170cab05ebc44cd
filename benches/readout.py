"""Figures of the column benches, read from the waveform tables that their decks write.

Run as a bench's post script: python3 benches/readout.py column|wake|mc|swing [folder]
The folder defaults to $SIGNOFF_DIR. Any missing table, column or edge is an error.
"""

import math
import os
import statistics
import sys
from pathlib import Path


class ReadoutError(Exception):
    pass


# tables

def read_table(path):
    """A wrdata table written with wr_vecnames and wr_singlescale: {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReadoutError(f"{path}: too few lines")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ReadoutError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadoutError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise ReadoutError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ReadoutError(f"{path}: time does not increase")
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() in (name.lower(), f"v({name.lower()})"):
            return values
    raise ReadoutError(f"the table has no column {name}")


# waveforms

def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level upwards (or downwards), linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ReadoutError(f"{at:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = 0.0 if time[high] == time[low] else (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def span_between(time, values, start, stop):
    """Largest minus smallest value of the waveform from start to stop, ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = [v for t, v in zip(time, values) if start < t < stop]
    inside += [value_at(time, values, start), value_at(time, values, stop)]
    return max(inside) - min(inside)


def settling_time(time, values, reference, start, reference_start, stop, band):
    """Time from start to the moment the waveform last lies more than band from a reference run at the
    same offset from that run's own start (reference_start), looked for up to stop. reference is a
    (time, values) pair. A waveform that never leaves the band, or is still outside it at stop, has
    no settling time."""
    reference_time, reference_values = reference
    shift = reference_start - start
    inside = [t for t in time if start < t < stop]
    points = [(t, value_at(time, values, t) - value_at(reference_time, reference_values, t + shift))
              for t in [start] + inside + [stop]]
    if abs(points[-1][1]) > band:
        raise ReadoutError(f"still {1000 * points[-1][1]:.3g} mV off at {stop:.4g} s, outside the "
                           f"{1000 * band:.3g} mV band")
    outside = [k for k, (_, error) in enumerate(points) if abs(error) > band]
    if not outside:
        raise ReadoutError(f"never leaves the {1000 * band:.3g} mV band from {start:.4g} to {stop:.4g} s")
    (t0, e0), (t1, e1) = points[outside[-1]], points[outside[-1] + 1]
    edge = math.copysign(band, e0)
    return t0 + (e0 - edge) / (e0 - e1) * (t1 - t0) - start


def mean_from_charge(time, charge, start, stop):
    """Mean current from start to stop, from the waveform of its running charge integral. The deck
    integrates the current on ngspice's own time points before it resamples, because the sequencer's
    clock-edge spikes are a few nanoseconds wide and a resampled current would miss most of them."""
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    return (value_at(time, charge, stop) - value_at(time, charge, start)) / (stop - start)


def mean_between(time, values, start, stop):
    """Time average of the waveform from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise ReadoutError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# rows

ROWS = 16
SETTLE = 20e-9
HOLD = 10e-9


def samples(table, logic_high):
    """One entry per valid window: its edges, the corrected level vrdrl - out just before valid falls,
    and how far out moves from SETTLE after valid rises to HOLD after it falls."""
    time = column(table, "time")
    valid, out, vrdrl = column(table, "valid"), column(table, "out"), column(table, "vrdrl")
    rises = crossings(time, valid, logic_high / 2, True)
    falls = crossings(time, valid, logic_high / 2, False)
    found = []
    for rise in rises:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            raise ReadoutError(f"valid rises at {rise:.4g} s and never falls")
        if fall - rise < 3 * SETTLE:
            raise ReadoutError(f"valid window at {rise:.4g} s lasts only {fall - rise:.3g} s")
        late = fall - SETTLE
        found.append({
            "rise": rise, "fall": fall,
            "corrected": value_at(time, vrdrl, late) - value_at(time, out, late),
            "droop": span_between(time, out, rise + SETTLE, fall + HOLD),
        })
    return found


def held_signals(table, logic_high):
    """The signal sample held on Cs of each row, read just before that row's rdr strobe rises."""
    time, rdr, held = column(table, "time"), column(table, "rdr"), column(table, "cs")
    return [value_at(time, held, at - 10e-9) for at in crossings(time, rdr, logic_high / 2, True)]


def sample_levels(table, logic_high, node):
    """A node's level at each row's signal and reference samples: just before that row's rdr strobe
    rises (s1 has opened) and just before it falls (s2 has opened). Returns [(signal, reference)]."""
    time, rdr, values = column(table, "time"), column(table, "rdr"), column(table, node)
    rises = crossings(time, rdr, logic_high / 2, True)
    falls = crossings(time, rdr, logic_high / 2, False)
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise ReadoutError(f"rdr rises {len(rises)} and falls {len(falls)} times out of order")
    return [(value_at(time, values, rise - 10e-9), value_at(time, values, fall - 10e-9))
            for rise, fall in zip(rises, falls)]


def rows_in_order(corrected, asleep, least_step):
    """Rows read in photocurrent order: row 0 counts once it is read, each further row when its corrected
    level lies at least least_step below the row before (more photocurrent, lower sense node). A column
    that is not back in power-down, or that read other than sixteen rows, scores 0."""
    if not asleep or len(corrected) != ROWS:
        return 0
    return 1 + sum(now <= before - least_step for before, now in zip(corrected, corrected[1:]))


def first_row_offset(corrected):
    """Row 0's corrected level against the median of rows 1 to 14, which share one history: each
    follows a row and is followed by one. Row 15's window comes after the last row, so it is left out."""
    if len(corrected) != ROWS:
        raise ReadoutError(f"need {ROWS} rows, have {len(corrected)}")
    return corrected[0] - statistics.median(corrected[1:ROWS - 1])


def checker_error(checker, uniform):
    """Worst absolute difference over the rows between a row's corrected level in the checkerboard, where
    the even rows are at 1 pA and the odd rows at 1 uA, and the same row's in the uniform read at its own
    photocurrent. uniform maps "1p" and "1u" to the sixteen levels of each uniform read."""
    if sorted(uniform) != ["1p", "1u"]:
        raise ReadoutError(f"uniform reads at {', '.join(sorted(uniform))}, not 1p and 1u")
    for name, levels in [("checkerboard", checker)] + [(f"uniform {label}", uniform[label]) for label in ("1p", "1u")]:
        if len(levels) != ROWS:
            raise ReadoutError(f"{name} read: {len(levels)} rows, not {ROWS}")
    return max(abs(level - uniform["1u" if row % 2 else "1p"][row]) for row, level in enumerate(checker))


def asleep_at_end(table, logic_high, idle_limit):
    """busy low and the supply current back near zero over the last 200 ns of the run."""
    time, busy, supply = column(table, "time"), column(table, "busy"), column(table, "isupply")
    end = time[-1]
    quiet = mean_between(time, supply, end - 200e-9, end)
    return value_at(time, busy, end) < logic_high / 2 and abs(quiet) < idle_limit, quiet


QUIET_START = 100e-9
PIXEL_NODES = tuple(f"pd{row}" for row in range(ROWS))


def start_drift(table, logic_high, nodes):
    """Largest movement of any of the nodes from QUIET_START to 10 ns before the wake request rises. Nothing
    switches in that stretch, so a run that starts from the DC solution holds every node still, while a run
    whose operating point failed and was built by a transient leaves the dim sense nodes recovering."""
    time = column(table, "time")
    wake = crossings(time, column(table, "wake_req"), logic_high / 2, True)
    if len(wake) != 1:
        raise ReadoutError(f"wake_req rises {len(wake)} times, not once")
    stop = wake[0] - 10e-9
    if stop <= QUIET_START:
        raise ReadoutError(f"the wake request at {wake[0]:.4g} s leaves no quiet stretch")
    return max(span_between(time, column(table, node), QUIET_START, stop) for node in nodes)


def active_current(table, logic_high):
    """Mean supply current from en rising to en falling, photocurrents already taken out by the deck."""
    time, en, supply = column(table, "time"), column(table, "en"), column(table, "isupply")
    rises, falls = crossings(time, en, logic_high / 2, True), crossings(time, en, logic_high / 2, False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise ReadoutError(f"expected one burst, found en rising {len(rises)} and falling {len(falls)} times")
    return mean_between(time, supply, rises[0], falls[0])


# fixed-pattern noise

def fpn(held, corrected):
    """FPN before (held signal samples) and after correction at each photocurrent, in % of the mean swing
    from the lowest to the highest photocurrent of the same sample. held and corrected map a photocurrent
    label to the sixteen pixel values; labels come in increasing photocurrent order."""
    labels = list(held)
    if labels != list(corrected) or len(labels) < 2:
        raise ReadoutError("held and corrected samples need the same two or more photocurrents")
    for label in labels:
        if len(held[label]) != ROWS or len(corrected[label]) != ROWS:
            raise ReadoutError(f"{label}: need {ROWS} pixels, have {len(held[label])} and {len(corrected[label])}")
    swing_before = statistics.fmean(held[labels[0]]) - statistics.fmean(held[labels[-1]])
    swing_after = statistics.fmean(corrected[labels[0]]) - statistics.fmean(corrected[labels[-1]])
    if swing_before <= 0 or swing_after <= 0:
        raise ReadoutError(f"the swing is not positive (before {swing_before:.4g} V, after {swing_after:.4g} V)")
    figures = {}
    for label in labels:
        before = 100 * statistics.stdev(held[label]) / swing_before
        after = 100 * statistics.stdev(corrected[label]) / swing_after
        figures[f"fpn_before_{label}_pct"] = before
        figures[f"fpn_after_{label}_pct"] = after
        figures[f"fpn_reduction_{label}_pct"] = 100 * (1 - after / before)
    figures["fpn_after_worst_pct"] = max(figures[f"fpn_after_{label}_pct"] for label in labels)
    figures["swing_before_mv"] = 1000 * swing_before
    figures["swing_after_mv"] = 1000 * swing_after
    return figures


# benches

def logic_level(table):
    return max(column(table, "vddl"))


def tables(folder, pattern):
    """Every table of the folder whose name fits the pattern, in name order; none is an error."""
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise ReadoutError(f"{folder}: no {pattern}")
    return [(path, read_table(path)) for path in paths]


def column_bench(folder):
    ramp = read_table(folder / "column_ramp.dat")
    high = logic_level(ramp)
    rows = samples(ramp, high)
    asleep, quiet = asleep_at_end(ramp, high, 0.5e-6)
    corrected = [row["corrected"] for row in rows]
    figures = [("rows_in_order", rows_in_order(corrected, asleep, 2e-3)),
               ("active_ua", 1e6 * active_current(ramp, high)),
               ("sleep_ua", 1e6 * quiet),
               ("valid_droop_mv", 1000 * max(row["droop"] for row in rows))]

    # row 0 dark against row 0 at 1 pA
    dark = read_table(folder / "column_dark.dat")
    dark_rows = samples(dark, logic_level(dark))
    if not dark_rows or not rows:
        raise ReadoutError(f"{folder}: no valid window in the dark or the ramp read")
    figures.append(("dark_step_mv", 1000 * (dark_rows[0]["corrected"] - rows[0]["corrected"])))

    drift = max(start_drift(ramp, high, PIXEL_NODES), start_drift(dark, logic_level(dark), ("pd0",)))
    figures.append(("start_drift_mv", 1000 * drift))
    return figures


UNIFORM_LABELS = ("1n", "1p", "1u")


def wake_bench(folder):
    """The uniform reads give the wake time, the row period and row 0 against row 15 and against rows 1
    to 14, the last at 1 uA apart from the dimmer reads. The checkerboard is judged against the uniform
    reads at 1 pA and 1 uA."""
    figures, uniform, drift = [], {}, []
    for label in UNIFORM_LABELS:
        name = f"wake_uniform_{label}.dat"
        table = read_table(folder / name)
        high = logic_level(table)
        rows = samples(table, high)
        if len(rows) != ROWS:
            raise ReadoutError(f"{name}: {len(rows)} valid windows, not {ROWS}")
        wake = crossings(column(table, "time"), column(table, "wake_req"), high / 2, True)
        if len(wake) != 1:
            raise ReadoutError(f"{name}: wake_req rises {len(wake)} times")
        last = rows[-1]["corrected"]
        first = next(row for row in rows if abs(row["corrected"] - last) <= 2e-3)
        starts = [row["rise"] for row in rows]
        uniform[label] = [row["corrected"] for row in rows]
        figures += [("first_valid_us", 1e6 * (first["rise"] - wake[0])),
                    ("row_us", 1e6 * max(b - a for a, b in zip(starts, starts[1:]))),
                    ("row0_error_mv", 1000 * abs(rows[0]["corrected"] - last))]
        offset = 1000 * abs(first_row_offset(uniform[label]))
        figures.append(("row0_offset_1u_mv" if label == "1u" else "row0_offset_mv", offset))
        drift.append(start_drift(table, high, PIXEL_NODES))

    checker = read_table(folder / "wake_checker.dat")
    high = logic_level(checker)
    levels = [row["corrected"] for row in samples(checker, high)]
    error = checker_error(levels, {"1p": uniform["1p"], "1u": uniform["1u"]})
    drift.append(start_drift(checker, high, PIXEL_NODES))
    figures += [("checker_error_mv", 1000 * error), ("start_drift_mv", 1000 * max(drift))]
    return figures


LOADS = ("low", "high", "low_1p", "high_1p")
LOAD_LABELS = ("0p5_low", "0p5_high", "1p_low", "1p_high")
SETTLE_BAND = 1e-3


def swing_bench(folder):
    """Two rows, 1 pA then 1 uA, read with out unloaded and with a sampling load switched on at valid's
    rise after it was precharged low or high. The swing comes from the unloaded run, the load error is
    the worst difference of the corrected level, read just before valid falls, between a loaded run and
    the unloaded one. The load's own switch kicks out as it opens, which is the consumer's affair.
    The levels of each row's sense node and of the column line at its two samples, and out in its
    valid window, come from the unloaded run too.
    The settling time of each loaded run, 0.5 pF and 1 pF from either rail, runs from valid's rise to
    the last time out lies more than SETTLE_BAND from the unloaded out, worst of the two rows. It is
    looked for up to the load error's read point, because the load switch kicks out before valid has
    crossed half its swing on the way down."""
    read, waves, drift = {}, {}, []
    for name in ("unloaded",) + LOADS:
        table = read_table(folder / f"swing_{name}.dat")
        read[name] = samples(table, logic_level(table))
        drift.append(start_drift(table, logic_level(table), ("pd0", "pd1")))
        waves[name] = (column(table, "time"), column(table, "out"))
        if len(read[name]) != 2:
            raise ReadoutError(f"swing_{name}.dat: {len(read[name])} valid windows, not 2")
    unloaded = read["unloaded"]
    error = max(abs(loaded["corrected"] - plain["corrected"])
                for name in ("low", "high") for loaded, plain in zip(read[name], unloaded))
    figures = [("corrected_swing_mv", 1000 * (unloaded[0]["corrected"] - unloaded[1]["corrected"])),
               ("load_error_mv", 1000 * error), ("start_drift_mv", 1000 * max(drift))]

    # settling after valid's rise
    settle = {}
    for name, label in zip(LOADS, LOAD_LABELS):
        times = []
        for loaded, plain in zip(read[name], unloaded):
            try:
                times.append(settling_time(*waves[name], waves["unloaded"], loaded["rise"], plain["rise"],
                                           loaded["fall"] - SETTLE, SETTLE_BAND))
            except ReadoutError as problem:
                raise ReadoutError(f"swing_{name}.dat, window at {loaded['rise']:.4g} s: out {problem}") from None
        settle[label] = max(times)
        figures.append((f"settle_{label}_ns", 1e9 * settle[label]))
    figures.append(("settle_ns", 1e9 * max(settle.values())))

    table = read_table(folder / "swing_unloaded.dat")
    high = logic_level(table)
    column_levels = sample_levels(table, high, "col")
    if len(column_levels) != 2:
        raise ReadoutError(f"swing_unloaded.dat: {len(column_levels)} rdr strobes, not 2")
    vrdrl = column(table, "vrdrl")[-1]
    for row, label in enumerate(("1p", "1u")):
        sense = sample_levels(table, high, f"pd{row}")[row]
        figures += [(f"sn_signal_{label}_v", sense[0]), (f"sn_reference_{label}_v", sense[1]),
                    (f"col_signal_{label}_v", column_levels[row][0]),
                    (f"col_reference_{label}_v", column_levels[row][1]),
                    (f"out_{label}_v", vrdrl - unloaded[row]["corrected"])]
    return figures


def column_swing_bench(folder):
    """Rows 0 and 1 of the whole column, at 1 pA and 1 uA, read in the first two valid windows."""
    table = read_table(folder / "column_swing.dat")
    high = logic_level(table)
    rows = samples(table, high)
    if len(rows) != 2:
        raise ReadoutError(f"column_swing.dat: {len(rows)} valid windows, not 2")
    return [("corrected_swing_mv", 1000 * (rows[0]["corrected"] - rows[1]["corrected"])),
            ("start_drift_mv", 1000 * start_drift(table, high, PIXEL_NODES))]


def macro_reads(table, high, windows):
    """Rows 0 (1 pA) and 1 (1 uA) of the macro, its wake time and busy's rise. Sleep current is the
    power-down bench's: here the stretch before the request holds the release of reset."""
    time = column(table, "time")
    rows = samples(table, high)
    if len(rows) != windows:
        raise ReadoutError(f"{len(rows)} valid windows, not {windows}")
    wake = crossings(time, column(table, "wake_req"), high / 2, True)
    busy = crossings(time, column(table, "busy"), high / 2, True)
    if len(wake) != 1 or len(busy) != 1:
        raise ReadoutError(f"wake_req rises {len(wake)} times and busy {len(busy)} times, not once each")
    figures = [("swing_mv", 1000 * (rows[0]["corrected"] - rows[1]["corrected"])),
               ("first_valid_us", 1e6 * (rows[0]["rise"] - wake[0])),
               ("start_drift_mv", 1000 * start_drift(table, high, PIXEL_NODES))]
    return rows, busy[0], figures


def macro_bench(folder):
    """The macro up to the end of row 1's valid window."""
    table = read_table(folder / "macro.dat")
    high = logic_level(table)
    time = column(table, "time")
    _, busy, figures = macro_reads(table, high, 2)
    figures.append(("wake_vddl_ua", 1e6 * abs(mean_from_charge(time, column(table, "qvddl"), busy, time[-1]))))
    return figures


def macro_burst_bench(folder):
    """The macro through one whole burst: every row, and the vddl current over the burst."""
    table = read_table(folder / "macro_burst.dat")
    high = logic_level(table)
    time = column(table, "time")
    rows, busy, figures = macro_reads(table, high, ROWS)
    falls = crossings(time, column(table, "busy"), high / 2, False)
    if len(falls) != 1 or falls[0] <= busy:
        raise ReadoutError(f"busy falls {len(falls)} times after its rise")
    corrected = [row["corrected"] for row in rows]
    ramp = corrected[2:]
    figures += [("burst_vddl_ua", 1e6 * abs(mean_from_charge(time, column(table, "qvddl"), busy, falls[0]))),
                ("ramp_in_order", 1 + sum(now <= before - 2e-3 for before, now in zip(ramp, ramp[1:])))]
    return figures


MC_LABELS = ("1p", "1n", "1u")


def mc_bench(folder):
    held, corrected, drift = {}, {}, []
    for label in MC_LABELS:
        table = read_table(folder / f"mc_{label}.dat")
        high = logic_level(table)
        rows = samples(table, high)
        corrected[label] = [row["corrected"] for row in rows]
        held[label] = held_signals(table, high)
        drift.append(start_drift(table, high, PIXEL_NODES))
    return list(fpn(held, corrected).items()) + [("start_drift_mv", 1000 * max(drift))]


BENCHES = {"column": column_bench, "wake": wake_bench, "mc": mc_bench, "swing": swing_bench,
           "column_swing": column_swing_bench, "macro": macro_bench, "macro_burst": macro_burst_bench}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: readout.py {'|'.join(BENCHES)} [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"readout: no folder {folder}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
