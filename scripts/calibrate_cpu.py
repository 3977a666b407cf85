"""CPU calibration run"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decks" / "calibration.cir"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
FOLDER = ROOT / "build" / "calibration"
RECORD = ROOT / "build" / "calibration_cpu_s.txt"

# What the deck gave with ngspice 45 on the kit of this project (make calibrate at e713373). A run that strays from
# them did other work, so its CPU time is no yardstick.
PERIOD_PS = 2496.50
PERIOD_TOLERANCE = 1e-3
TIMEPOINTS = 7942
TIMEPOINT_TOLERANCE = 0.02

FIGURE = re.compile(r"^\s*period_ps\s*=\s*(\S+)\s*$", re.M)
ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\S+)\s*$", re.M)


class CalibrationError(RuntimeError):
    pass


def run_deck(folder, pdk_root):
    """Run the calibration deck once in its own folder, one thread; return its log and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    models = Path(pdk_root) / MODELS
    if not models.is_file():
        raise CalibrationError(f"the kit's combined models are missing: {models}")
    (folder / "run.sp").write_text(f"* CPU calibration run\n.lib {models} tt\n.include {DECK}\n.end\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors[:5]) or log[-800:]
        raise CalibrationError(f"ngspice failed on the calibration deck (exit {result.returncode}):\n{tail}")
    return log, seconds


def figures(log):
    """Ring period in ps and accepted time points that the deck's log reports."""
    period = FIGURE.findall(log)
    points = ACCEPTED.findall(log)
    if len(period) != 1 or len(points) != 1:
        raise CalibrationError("the calibration log holds no single period_ps and accepted time point count")
    try:
        period, points = float(period[0]), int(points[0])
    except ValueError:
        raise CalibrationError(f"the calibration log holds a garbled figure: period_ps {period[0]}, "
                               f"accepted timepoints {points[0]}") from None
    if not math.isfinite(period):
        raise CalibrationError(f"the calibration period is {period}")
    return period, points


def check(period, points):
    """Fail unless the run did the deck's recorded work."""
    if abs(period - PERIOD_PS) > PERIOD_TOLERANCE * PERIOD_PS:
        raise CalibrationError(f"the calibration ring ran at {period:.2f} ps, not the recorded {PERIOD_PS:.2f} ps, "
                               "so ngspice or the kit changed and the deck did other work")
    if abs(points - TIMEPOINTS) > TIMEPOINT_TOLERANCE * TIMEPOINTS:
        raise CalibrationError(f"the calibration run took {points} time points, not about the recorded {TIMEPOINTS}, "
                               "so ngspice or the kit changed and the deck did other work")


def main(folder=FOLDER, record=RECORD, pdk_root=None):
    # no stale figure from an earlier run
    record = Path(record)
    record.unlink(missing_ok=True)

    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    print(f"calibration deck {DECK.relative_to(ROOT)}: running on the kit's combined models at tt, one thread",
          flush=True)
    try:
        log, seconds = run_deck(Path(folder), pdk_root)
        period, points = figures(log)
        check(period, points)
    except CalibrationError as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        return 1

    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(f"{seconds:.1f}\n")
    print(f"calibration deck: {seconds:.1f} CPU-seconds, ring period {period:.2f} ps, {points} accepted time points; "
          f"written to {record}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
