"""Plot the phase noise by source of a noise budget run."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {
    "ring_free": "ring, free-running",
    "ring": "ring, in the loop",
    "transconductor": "transconductor",
    "filter": "filter resistor",
    "sampler_ktc": "hold capacitor kT/C",
    "ref_buffer": "reference buffer",
    "sampler_buffer": "sampler buffer",
    "pump_and_bias": "pump and bias",
    "total": "total, in the loop",
}


def main(run_folder, output):
    path = Path(run_folder) / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"no phase_noise.csv in {run_folder}")
    with path.open() as handle:
        rows = list(csv.reader(handle))
    names, table = rows[0], np.array(rows[1:], dtype=float)
    if names[0] != "frequency" or table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path} is not a phase-noise table")
    corner = Path(run_folder).name
    print(f"plotting {len(names) - 1} spectra from {path}")

    # each source's output phase noise, the free ring dashed
    figure, axes = plt.subplots(figsize=(6, 3.8))
    frequency = table[:, 0]
    for column, name in enumerate(names[1:], start=1):
        style = {"linestyle": "--"} if name == "ring_free" else {}
        if name == "total":
            style = {"color": "black", "linewidth": 2}
        axes.semilogx(frequency, 10 * np.log10(np.maximum(table[:, column], 1e-30)), label=LABELS.get(name, name),
                      **style)
    axes.axvline(1e6, color="grey", linewidth=0.5)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 500 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {corner}: estimate from simulated\n"
                   "sensitivities and device noise (schematic, noise budget)", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
