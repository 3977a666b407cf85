"""Plot the closed-loop lock transient of a loop bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main(run_folder, output):
    run_folder = Path(run_folder)
    transistor = np.loadtxt(run_folder / "phase_error.txt")
    model = np.loadtxt(run_folder / "model_error.txt")
    if transistor.ndim != 2 or transistor.shape[1] != 3 or len(transistor) < 10:
        raise SystemExit(f"{run_folder}/phase_error.txt holds no phase-error record")
    if model.ndim != 2 or model.shape[1] != 2 or len(model) < len(transistor):
        raise SystemExit(f"{run_folder}/model_error.txt holds no settling record")
    closed = measure.read_wrdata(run_folder / "closed" / "loop.dat")
    settle = measure.read_wrdata(run_folder / "model_settle" / "settle.dat")
    print(f"plotting {len(transistor)} transistor and {len(model)} model samples from {run_folder}")

    # sampled error and vtune against time from the first sample
    start_t, start_m = transistor[0, 0], model[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot((model[:, 0] - start_m) * 1e6, model[:, 1] * 1e12, ".-", markersize=3, label="settling run, ring model")
    top.plot((transistor[:, 0] - start_t) * 1e6, transistor[:, 1] * 1e12, "o-", markersize=3,
             label="ten cycles, transistors")
    top.set_ylabel("sampled error (ps)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    for wave, start, label in ((settle, start_m, "ring model"), (closed, start_t, "transistors")):
        keep = wave["time"] >= start
        step = max(1, int(np.count_nonzero(keep)) // 4000)
        bottom.plot((wave["time"][keep][::step] - start) * 1e6, wave["v(vtune)"][keep][::step] * 1e3, label=label)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time from the first sample (us)")
    bottom.legend(fontsize=7)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Loop from a 25 ps error, 500 MHz, tt (schematic and ring model)", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
