"""Record the 1 us closed transistor runs"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record_sweeps import figure_table, loop_run, missing_lines, trajectory_table  # noqa: E402

RUNS = Path("build/loop_long")
RECORD = Path("doc/loop_long.md")
# folder, N and frequency of each run that make loop-long copies out of signoff's run folder
LONG_RUNS = [("n8", 8, 400), ("n13", 13, 650)]
# reference cycles on transistors, as make loop-long sets them; the bench prints one line more, from the first sample
CYCLES = 50


def exit_status(folder):
    """What signoff sim's exit status says, or that it is missing."""
    path = Path(folder) / "exit_status.txt"
    words = path.read_text().split() if path.is_file() else []
    if len(words) != 1 or not words[0].isdigit():
        return "missing"
    return "0 (the bench finished)" if words[0] == "0" else f"{words[0]} (failed)"


def main(runs=RUNS, record=RECORD):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()

    # each run's log, cycles and figures
    folders = [Path(runs) / name for name, _, _ in LONG_RUNS]
    for folder in folders:
        print(f"reading {folder}", flush=True)
    loops = [loop_run(folder) for folder in folders]

    # a log of another length or N is a stale run
    for loop, folder, (_, n, _) in zip(loops, folders, LONG_RUNS):
        if "cycles" in loop and len(loop["cycles"]) != CYCLES + 1:
            loop.clear()
            loop["missing"] = f"the log in {folder} holds other than {CYCLES + 1} cycle lines, so it is of another run"
        elif "cycles" in loop and loop["figures"].get("n", str(n)) != str(n):
            printed = loop["figures"]["n"]
            loop.clear()
            loop["missing"] = f"the log in {folder} gives N = {printed}, not {n}, so it is of another run"
    columns = [f"{megahertz} MHz" for _, _, megahertz in LONG_RUNS]
    gone = missing_lines(loops, columns)

    # the record, whether the runs pass or not
    statuses = "\n".join(f"| {column}, N = {n} | {exit_status(folder)} |"
                         for column, (_, n, _), folder in zip(columns, LONG_RUNS, folders))
    Path(record).write_text(
        "# Closed transistor runs of 1 us\n\n"
        "This file is written by `make loop-long` (scripts/record_loop_long.py). It holds two runs of the loop bench at "
        "tt with 50 reference cycles (1 us) on transistors, at 400 MHz (N = 8) and at 650 MHz (N = 13), each through "
        "`signoff sim` with LOOP_N and LOOP_TRANSISTOR_CYCLES set, and the settling run on the ring model from the "
        "same first error beside them (design review finding M6). The runs are recorded whether they pass or not. "
        "Transistor figures are schematic.\n\n"
        f"Commit {commit}.\n\n"
        "| Run | Exit status of signoff sim |\n|---|---|\n" + statuses + "\n\n"
        + figure_table(loops, columns) + "\n\n"
        + trajectory_table(loops, columns) + "\n"
        + ("\n" + " ".join(gone) + "\n" if gone else "")
    )
    print(f"recorded {len(loops) - len(gone)} of {len(loops)} runs in {record}", flush=True)
    if gone:
        print(" ".join(gone), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
