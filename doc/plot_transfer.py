"""Draws doc/transfer.png, the corrected output of each row against its photocurrent, from the
tables that the column bench leaves behind. Usage: python3 doc/plot_transfer.py CORNER=FOLDER ..."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readout  # noqa: E402

PHOTOCURRENTS = [1e-12 * 10 ** (0.4 * row) for row in range(readout.ROWS)]


def main(argv):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for pair in argv[1:]:
        corner, folder = pair.split("=", 1)
        table = readout.read_table(Path(folder) / "column_ic0.dat")
        rows = readout.samples(table, readout.logic_level(table))
        axes.semilogx(PHOTOCURRENTS, [1000 * row["corrected"] for row in rows], "o-", markersize=3, label=corner)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("vrdrl - out (mV)")
    axes.set_title("Corrected output, schematic, column bench")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().parent / "transfer.png")


if __name__ == "__main__":
    main(sys.argv)
