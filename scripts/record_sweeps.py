"""Record the sweep results"""

import math
import re
import subprocess
import sys
from pathlib import Path

RUN = Path("build/signoff/padpulsering_sweeps")
LOG = Path("build/sweeps.log")
RECORD = Path("doc/sweeps.md")

# loop bench entries of the sweeps: name, N and frequency
LOOP_RUNS = [("loop_400", 8, 400), ("loop_650", 13, 650)]
CORNERS = ["tt", "ss_hot", "ff_cold"]
# what the record keeps of each loop run, in this order
LOOP_FIGURES = [
    ("n", "N"),
    ("transistor_cycles", "Reference cycles on transistors"),
    ("locked", "Locked"),
    ("controller_held_lock", "Controller held lock"),
    ("counts_right", "Every cycle counts N ring cycles"),
    ("correction_right_sign", "Correction with the right sign"),
    ("model_locked", "Settling run on the model locked"),
    ("step_error_pct", "Model against transistors, % of the step"),
    ("start_error_ps", "First sampled error, ps"),
    ("first_cycle_ppm", "Transistor ring's first cycle from N times 50 MHz, ppm"),
    ("transistor_last_error_ps", "Last transistor error, ps"),
    ("final_error_ps", "Settled model error, ps"),
    ("freq_error_ppm", "Model frequency error, ppm"),
    ("error_spread_ps", "Model error spread, last ten cycles, ps"),
    ("spur_dbc", "Reference spur, dBc"),
    ("power_mw", "Power of the analog blocks, mW"),
    ("lo_gap_min_ps", "Least LO gap at the bench's trim, ps"),
    ("lo_gap_max_ps", "Largest LO gap at the bench's trim, ps"),
    ("band_code", "Band"),
    ("vtune_v", "vtune, V"),
    ("closed_cpu_s", "CPU of the transistor run, s"),
    ("cpu_time_s", "CPU of the bench, s"),
]

CYCLE_START = re.compile(r"^\s*cycle \d+:")
CYCLE = re.compile(r"^\s*cycle (\d+):\s+transistors\s+(\S+) ps, model\s+(\S+) ps\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class LogError(ValueError):
    pass


def cycles(text):
    """Transistor and model error of each cycle in ps, from the loop bench's cycle lines."""
    rows = []
    for line in text.splitlines():
        if not CYCLE_START.match(line):
            continue
        match = CYCLE.match(line)
        if not match:
            raise LogError(f"unreadable cycle line: {line.strip()}")
        try:
            number, transistors, model = int(match[1]), float(match[2]), float(match[3])
        except ValueError:
            raise LogError(f"unreadable cycle line: {line.strip()}") from None
        if not (math.isfinite(transistors) and math.isfinite(model)):
            raise LogError(f"cycle {number} holds no finite error: {line.strip()}")
        if number != len(rows):
            raise LogError(f"cycle {number} follows {len(rows)} cycle lines")
        rows.append((transistors, model))
    if not rows:
        raise LogError("the log holds no cycle lines")
    return rows


def figures(text):
    """Every "name = value" line of a bench log, the last one of each name."""
    return {match[1]: match[2] for match in map(FIGURE.match, text.splitlines()) if match}


def loop_run(folder):
    """A loop run's cycles and figures, or the reason that it is missing."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return {"missing": f"no log at {log}"}
    text = log.read_text(errors="replace")
    try:
        return {"cycles": cycles(text), "figures": figures(text)}
    except LogError as error:
        return {"missing": f"{error} in {log}"}


def figure_table(runs, columns):
    """Markdown table of the kept figures, one column a run; a run without a log shows as missing."""
    lines = ["| Figure | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for key, words in LOOP_FIGURES:
        cells = ["missing" if "missing" in run else run["figures"].get(key, "not printed") for run in runs]
        lines.append(f"| {words} (`{key}`) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def trajectory_table(runs, columns):
    """Markdown table of each cycle's transistor and model error, the runs side by side."""
    head = "| Cycle | " + " | ".join(f"{column} transistors, ps | {column} model, ps" for column in columns) + " |"
    lines = [head, "|---|" + "---|---|" * len(columns)]
    length = max((len(run["cycles"]) for run in runs if "cycles" in run), default=0)
    for number in range(length):
        cells = []
        for run in runs:
            if "cycles" in run and number < len(run["cycles"]):
                cells += [f"{value:.2f}" for value in run["cycles"][number]]
            else:
                cells += ["missing", "missing"]
        lines.append(f"| {number} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def missing_lines(runs, columns):
    """One sentence for each run that left no cycles."""
    return [f"{column} is missing: {run['missing']}." for run, column in zip(runs, columns) if "missing" in run]


def loop_section(run=RUN):
    """The loop runs of the sweeps as Markdown, and the number of runs missing."""
    parts = [
        "## Loop at 400 and 650 MHz\n",
        "The loop bench at N = 8 and N = 13 at every corner (design review finding M6), ten transistor cycles and "
        "the settling run on the ring model as in CI. Each column pair gives the sampled error of each reference "
        "cycle on transistors (schematic) and on the model, from the same first error. A run whose log is missing or "
        "holds no cycle lines stands as missing.\n",
    ]
    missing = 0
    for name, n, megahertz in LOOP_RUNS:
        runs = [loop_run(Path(run) / "spec" / name / corner) for corner in CORNERS]
        gone = missing_lines(runs, CORNERS)
        missing += len(gone)
        parts.append(f"### {megahertz} MHz, N = {n} (bench {name})\n")
        parts.append(figure_table(runs, CORNERS) + "\n")
        parts.append(trajectory_table(runs, CORNERS) + "\n")
        if gone:
            parts.append(" ".join(gone) + "\n")
    return "\n".join(parts), missing


def main(run=RUN, log=LOG, record=RECORD):
    table = Path(run) / "spec" / "table.md"
    if not table.is_file() or not Path(log).is_file():
        raise SystemExit(f"no sweep results in {table} and {log}; run make sweeps")
    lines = Path(log).read_text().strip().splitlines()
    if not lines:
        raise SystemExit(f"{log} is empty")
    verdict = lines[-1]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()

    # the rows, then the loop runs
    print(f"reading {table} and the loop runs under {run}/spec", flush=True)
    loops, missing = loop_section(run)
    Path(record).write_text(
        "# Sweeps outside CI\n\n"
        "This file is written by `make sweeps` (scripts/record_sweeps.py) from `signoff run "
        "sweeps/padpulsering_sweeps.toml`. It holds the trim search with mismatch samples at every corner, the "
        "tracking of the trim from 27 °C to 85 °C, the handover from a held 0 V and the loop bench at 400 and 650 MHz "
        "on the whole transistor IP, which cost too much CPU time for CI. All transistor figures are schematic.\n\n"
        f"Commit {commit}, verdict: {verdict}\n\n" + table.read_text().rstrip() + "\n\n" + loops
    )
    print(f"recorded {table} and the loop runs in {record}", flush=True)
    if missing:
        print(f"{missing} loop runs are missing from the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
