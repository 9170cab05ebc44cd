"""Draws doc/transfer.png, the corrected output of each row against its photocurrent, and
doc/burst.png, out and valid through one burst at the first corner given, from the tables that the
column bench leaves behind. Usage: python3 doc/plots.py CORNER=FOLDER ..."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readout  # noqa: E402

PHOTOCURRENTS = [1e-12 * 10 ** (0.4 * row) for row in range(readout.ROWS)]


def transfer(pairs, path):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, table in pairs:
        rows = readout.samples(table, readout.logic_level(table))
        axes.semilogx(PHOTOCURRENTS, [1000 * row["corrected"] for row in rows], "o-", markersize=3, label=corner)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("vrdrl - out (mV)")
    axes.set_title("Corrected output, column bench, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def burst(corner, table, path):
    time = [1e6 * t for t in readout.column(table, "time")]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 3.6), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, readout.column(table, "out"), linewidth=0.7)
    upper.set_ylabel("out (V)")
    upper.set_title(f"One burst, rows at 1 pA to 1 uA, extracted, {corner}")
    upper.grid(True, linewidth=0.3)
    lower.plot(time, readout.column(table, "valid"), linewidth=0.7, label="valid")
    lower.plot(time, readout.column(table, "busy"), linewidth=0.7, label="busy")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    pairs = []
    for pair in argv[1:]:
        corner, folder = pair.split("=", 1)
        pairs.append((corner, readout.read_table(Path(folder) / "column_ic0.dat")))
    here = Path(__file__).resolve().parent
    transfer(pairs, here / "transfer.png")
    burst(*pairs[0], here / "burst.png")


if __name__ == "__main__":
    main(sys.argv)
