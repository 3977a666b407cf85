"""Logic bench runner"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spice import record_cpu  # noqa: E402
from trim_rules import COLUMNS, SequenceError, read_sequence, tracking  # noqa: E402


class Unanswered(LookupError):
    """The rule asked for a code that the recorded run never tried."""


def present_rule(path, folder):
    """A recorded tracking sequence with the windows of the present rule on its gap_short answers.

    The file keeps its titles and the answers; the windows are those that benches/trim_rules.py gives from the
    recorded start code, whose search dropped the code above. A file that can't be read, or a rule that asks for
    a code the run never tried, leaves the recorded file to the bench, which fails it in its own words.
    """
    try:
        kind, titles, records = read_sequence(path)
    except SequenceError:
        return path
    if kind != "tracking":
        return path
    shorts = {record["code"]: record["gap_short"] for record in records}

    def short_at(code):
        if code not in shorts:
            raise Unanswered(code)
        return shorts[code]

    try:
        _, _, steps = tracking(records[0]["code"], short_at, windows=len(records))
    except Unanswered:
        return path
    lines = [f"# {title}" for title in titles]
    lines.append("# Windows of the present tracking rule on the recorded gap_short answers (tb/run_logic.py)")
    lines.append("# " + " ".join(COLUMNS["tracking"]))
    lines += [" ".join(str(step[name]) for name in COLUMNS["tracking"]) for step in steps]
    derived = folder / path.name
    derived.write_text("\n".join(lines) + "\n")
    return derived


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = sorted(str(path) for path in (ROOT / "tb").glob("*.cpp"))

    print("building the logic bench with Verilator", flush=True)
    build = subprocess.run(
        ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", "bench_top",
         "--Mdir", str(folder / "obj"), "-o", "logic_bench",
         "-CFLAGS", f"-I{ROOT / 'tb'}", str(ROOT / "tb" / "bench_top.sv"), *sources, *bench],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        sys.stdout.write(build.stdout[-4000:] + build.stderr[-4000:])
        print(f"verilator failed with status {build.returncode}", file=sys.stderr)
        return 1
    print("built", flush=True)

    # The bench fails a missing kind of recorded sequence itself.
    cases = ROOT / "tests" / "cases"
    replays = folder / "replays"
    replays.mkdir(exist_ok=True)
    recorded = sorted(str(present_rule(path, replays)) for path in cases.glob("*_bench_*.txt"))
    print(f"running the logic bench with {len(recorded)} recorded trim sequences", flush=True)
    run = subprocess.run([str(folder / "obj" / "logic_bench"), str(cases / "trim_gap_sequence.txt"), *recorded])
    if run.returncode != 0:
        print(f"the logic bench stopped with status {run.returncode}", file=sys.stderr)
        return 1
    record_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
