"""Plot the band tuning curves of a tuning bench run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(run_folder, output):
    run_folder = Path(run_folder)
    table = run_folder / "bands.txt"
    if not table.is_file():
        raise SystemExit(f"{run_folder} holds no bands.txt from a tuning bench run")
    rows = np.loadtxt(table, ndmin=2)
    if rows.shape[1] != 4 or not len(rows):
        raise SystemExit(f"{table} must hold band, f at 0.5 V, 0.9 V and 1.3 V on each row")
    ends = {(int(row[0]), vtune): value / 1e6 for row in rows for vtune, value in zip((0.5, 0.9, 1.3), row[1:])
            if value > 0}
    codes = sorted({code for code, vtune in ends if (code, 0.5) in ends and (code, 1.3) in ends})
    if not codes:
        raise SystemExit(f"{table} holds no band with both vtune ends")
    print(f"plotting {len(codes)} bands from {table}")

    # each band as a bar from its low to its high end
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for code in codes:
        axes.plot([code, code], [ends[(code, 0.5)], ends[(code, 1.3)]], color="tab:blue", linewidth=2)
    axes.axhspan(400, 650, color="tab:green", alpha=0.12, label="400 to 650 MHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("LO frequency (MHz)")
    axes.set_title("Measured bands at vtune 0.5 to 1.3 V, tt (schematic)", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
