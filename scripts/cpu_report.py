"""CPU time of each bench in a sign-off run"""

import argparse
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CALIBRATION = "build/calibration_cpu_s.txt"
# one "NmS.SSSs" figure of bash's times
CLOCK = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def bench_names(config):
    """Bench names of a configuration, in its order."""
    return [bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])]


def seconds_in(path):
    """The CPU seconds that a figure file starts with; fail on anything else."""
    try:
        seconds = float(Path(path).read_text().split()[0])
    except (IndexError, ValueError):
        raise SystemExit(f"{path} holds no number")
    if not math.isfinite(seconds) or seconds < 0:
        raise SystemExit(f"{path} holds {seconds}, not a CPU time")
    return seconds


def calibration_seconds(path):
    """CPU seconds of the calibration deck on this machine, as make calibrate left them."""
    if not Path(path).is_file():
        raise SystemExit(f"no calibration figure in {path}; make calibrate writes it")
    seconds = seconds_in(path)
    if seconds == 0:
        raise SystemExit(f"{path} holds 0, not a CPU time")
    return seconds


def whole_run_seconds(path):
    """User and system CPU seconds of a shell's children, from the second line of bash's times."""
    lines = Path(path).read_text().strip().splitlines() if Path(path).is_file() else []
    words = lines[1].split() if len(lines) == 2 else []
    clocks = [CLOCK.match(word) for word in words]
    if len(words) != 2 or not all(clocks):
        raise SystemExit(f"{path} holds no user and system time of bash's times")
    return sum(int(clock[1]) * 60 + float(clock[2]) for clock in clocks)


def gather(folder):
    """CPU seconds and run count of each bench under a run folder."""
    seconds, runs = defaultdict(float), defaultdict(int)
    for path in sorted(folder.rglob("cpu_time_s.txt")):
        parts = path.relative_to(folder).parts
        bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
        seconds[bench] += seconds_in(path)
        runs[bench] += 1
    return seconds, runs


def main(config, build="build/signoff", calibration=CALIBRATION, times=None):
    # the yardstick first, so that a run without it fails before any table
    unit = calibration_seconds(calibration)
    whole = whole_run_seconds(times) if times else None

    # each run's own figure
    name = Path(config).stem
    folder = Path(build) / name
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}")
    seconds, runs = gather(folder)

    # one line a bench, then the total and the whole run
    print(f"CPU time by bench, {name}, in minutes and in units of the calibration deck's CPU time on this machine")
    print(f"  {'bench':<12} {'CPU min':>8} {'runs':>5} {'calibration s':>14} {'units':>8}")
    missing = 0
    for bench in bench_names(config):
        if bench in seconds:
            print(f"  {bench:<12} {seconds[bench] / 60:8.1f} {runs[bench]:5d} {unit:14.1f} {seconds[bench] / unit:8.1f}")
        else:
            print(f"  {bench:<12} no figure (the bench left no CPU time, so it did not finish)")
            missing += 1
    total = sum(seconds.values())
    print(f"  {'total':<12} {total / 60:8.1f} {sum(runs.values()):5d} {unit:14.1f} {total / unit:8.1f}"
          f"  over the benches that finished, {missing} without a figure")
    if whole is not None:
        print(f"  {'whole run':<12} {whole / 60:8.1f} {'':5} {unit:14.1f} {whole / unit:8.1f}  every process of CI")
    return 0 if seconds else 1


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="CPU time of each bench in a sign-off run")
    parser.add_argument("config")
    parser.add_argument("--calibration", default=CALIBRATION, help="the calibration deck's CPU seconds")
    parser.add_argument("--times", help="bash's times output of the whole run")
    arguments = parser.parse_args()
    sys.exit(main(arguments.config, calibration=arguments.calibration, times=arguments.times))
