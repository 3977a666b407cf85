"""Plot the band tuning curves of a tuning bench run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main(run_folder, output, vdd=1.8):
    run_folder = Path(run_folder)
    ends = {}
    for folder in sorted(run_folder.glob("band*_*")):
        match = re.fullmatch(r"band(\d+)_([\d.]+)", folder.name)
        if not match:
            continue
        wave = measure.read_wrdata(folder / "lo.dat")
        edges = measure.crossing_times(wave["time"], wave["v(lo0)"], vdd / 2, "rise")
        ends[(int(match.group(1)), float(match.group(2)))] = measure.mean_frequency(edges[3:]) / 1e6
    codes = sorted({code for code, _ in ends})
    if len(codes) != 64 or len(ends) != 128:
        raise SystemExit(f"{run_folder} holds {len(ends)} band runs, expected 128")
    print(f"plotting 64 bands from {run_folder}")

    # each band as a bar from its low to its high end
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for code in codes:
        axes.plot([code, code], [ends[(code, 0.5)], ends[(code, 1.3)]], color="tab:blue", linewidth=2)
    axes.axhspan(400, 650, color="tab:green", alpha=0.12, label="400 to 650 MHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("LO frequency (MHz)")
    axes.set_title("Bands at vtune 0.5 to 1.3 V, tt (schematic)", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
