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
    errors = np.loadtxt(run_folder / "phase_error.txt")
    if errors.ndim != 2 or errors.shape[1] != 3 or len(errors) < 10:
        raise SystemExit(f"{run_folder}/phase_error.txt holds no phase-error record")
    wave = measure.read_wrdata(run_folder / "closed" / "loop.dat")
    print(f"plotting {len(errors)} sampled errors from {run_folder}")

    # phase error and vtune against time
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-", markersize=3, label="at the sampler")
    top.plot(errors[:, 0] * 1e6, (errors[:, 2] - errors[-1, 2]) * 1e12, ".-", markersize=3, label="tap 0, from its final value")
    top.set_ylabel("error (ps)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    keep = slice(None, None, max(1, len(wave["time"]) // 4000))
    bottom.plot(wave["time"][keep] * 1e6, wave["v(vtune)"][keep] * 1e3)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Closed loop from a 25 ps error, 500 MHz, tt (schematic)", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
