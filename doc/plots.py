"""Draws the datasheet's plots from the folders of one `signoff run signoff/burstpixelcolumn.toml`:
doc/transfer.png (corrected output against photocurrent at each corner, extracted, with the model),
doc/fpn.png (each pixel's deviation before and after correction, one mismatch sample at tt) and
doc/burst.png (one burst from the wake edge at tt). Needs matplotlib.
Usage: python3 doc/plots.py build/signoff/burstpixelcolumn"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import readout  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
HERE = Path(__file__).resolve().parent


def fitted_parameters(path):
    """The parameter list that the model bench wrote, by the model's names."""
    names = {value: key for key, value in model.PARAMETER_NAMES.items()}
    found = dict(re.findall(r"\.(\w+)\(([^)]+)\)", path.read_text()))
    if set(found) != set(names):
        raise readout.ReadoutError(f"{path}: parameters {sorted(found)}")
    return {names[key]: float(value) for key, value in found.items()}


def transfer(run, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    currents = model.photocurrents(model.DECK.read_text())
    fit_rows, check_rows = model.split_rows(currents)
    sweep = [10 ** (-12 + 0.02 * k) for k in range(301)]
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2", "C3")):
        folder = run / "spec" / "model" / corner
        parameters = fitted_parameters(folder / "model_parameters.svh")
        table = readout.read_table(folder / "model_burst.dat")
        levels = [row["corrected"] for row in model.corrected_levels(table, readout.logic_level(table))]
        for chosen, marker in ((fit_rows, "o"), (check_rows, "x")):
            axes.semilogx([currents[row] for row in chosen], [1000 * levels[row] for row in chosen], marker,
                          color=colour, markersize=3.5, label=f"{corner}, extracted" if marker == "o" else None)
        vrdrl = readout.column(table, "vrdrl")[-1]
        axes.semilogx(sweep, [1000 * model.model_corrected(parameters, i, vrdrl) for i in sweep], "-",
                      color=colour, linewidth=0.8)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("vrdrl - out (mV)")
    axes.set_title("Corrected output: extracted column (o fit, x check), model (line)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def fpn(run, path):
    folder = run / "spec" / "mc" / "tt_sample_1"
    figure, panels = plt.subplots(1, len(readout.MC_LABELS), sharey=True, figsize=(6.4, 2.8), dpi=100)
    for panel, label in zip(panels, readout.MC_LABELS):
        table = readout.read_table(folder / f"mc_{label}.dat")
        high = readout.logic_level(table)
        held = readout.held_signals(table, high)
        corrected = [row["corrected"] for row in readout.samples(table, high)]
        for values, name in ((held, "before"), (corrected, "after")):
            mean = sum(values) / len(values)
            panel.plot(range(readout.ROWS), [1000 * (v - mean) for v in values], "o-", markersize=3, linewidth=0.6,
                       label=name)
        panel.set_title(f"{label[:-1]} {label[-1]}A", fontsize=9)
        panel.set_xlabel("pixel")
        panel.grid(True, linewidth=0.3)
    panels[0].set_ylabel("deviation from mean (mV)")
    panels[0].legend(fontsize=7)
    figure.suptitle("FPN before and after correction, mismatch sample 1, tt, extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def burst(run, path):
    table = readout.read_table(run / "spec" / "column" / "tt" / "column_ramp.dat")
    time = [1e6 * t for t in readout.column(table, "time")]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 3.6), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 1.4]})
    upper.plot(time, readout.column(table, "out"), linewidth=0.7)
    upper.set_ylabel("out (V)")
    upper.set_title("One burst from the wake edge, rows at 1 pA to 1 uA, tt, extracted", fontsize=9)
    upper.grid(True, linewidth=0.3)
    for name, offset in (("wake_req", 4.0), ("busy", 2.0), ("valid", 0.0)):
        lower.plot(time, [v + offset for v in readout.column(table, name)], linewidth=0.7, label=name)
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    lower.legend(loc="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 2 or not Path(argv[1]).is_dir():
        print("usage: plots.py RUN_FOLDER (build/signoff/burstpixelcolumn)", file=sys.stderr)
        return 2
    run = Path(argv[1])
    transfer(run, HERE / "transfer.png")
    fpn(run, HERE / "fpn.png")
    burst(run, HERE / "burst.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
