"""Logic bench runner"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spice import record_cpu  # noqa: E402
from trim_rules import COLUMNS, SequenceError, read_sequence, tracking_raised  # noqa: E402

# The builds: the product (RaisedGap = 0) runs every case, the raised build the cases of the raised-threshold rule.
RAISED_CASES = ("k7_track_noisy_short", "k7_tracking_raised_rule")


class Unanswered(LookupError):
    """The rule asked for a code, or a raised-threshold answer, that the recorded run never gave."""


def present_rule(path, folder, raised=False):
    """A recorded tracking sequence with the windows of the present rule on its gap_short answers.

    The file keeps its titles and the answers; the windows, as many as recorded, are those that tracking_raised in
    benches/trim_rules.py gives from the recorded start code, whose search dropped the code above, under the rule of
    the build that replays them: raised False for the product (RaisedGap = 0), where a held window holds again, and
    True for RaisedGap = 1, whose window at the raised threshold no recorded run answers. A file that can't be read,
    or a rule that asks for an answer the run never gave, leaves the recorded file to the bench, which fails it in
    its own words.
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

    def raised_at(code):
        raise Unanswered(code)

    try:
        _, steps = tracking_raised(records[0]["code"], short_at, raised_at if raised else None, windows=len(records))
    except Unanswered:
        return path
    rule = "RaisedGap = 1" if raised else "RaisedGap = 0, the product"
    lines = [f"# {title}" for title in titles]
    lines.append(f"# Windows of the present tracking rule ({rule}) on the recorded gap_short answers (tb/run_logic.py)")
    lines.append("# " + " ".join(COLUMNS["tracking"]))
    lines += [" ".join(str(step[name]) for name in COLUMNS["tracking"]) for step in steps]
    derived = folder / path.name
    derived.write_text("\n".join(lines) + "\n")
    return derived


def build(folder, raised):
    """Build the bench with Verilator into folder; None on success, else the tool's last words."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = sorted(str(path) for path in (ROOT / "tb").glob("*.cpp"))
    result = subprocess.run(
        ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", "bench_top",
         *(["-GRaisedGap=1"] if raised else []),
         "--Mdir", str(folder), "-o", "logic_bench",
         "-CFLAGS", f"-I{ROOT / 'tb'}", str(ROOT / "tb" / "bench_top.sv"), *sources, *bench],
        capture_output=True, text=True,
    )
    if result.returncode != 0:
        return result.stdout[-4000:] + result.stderr[-4000:] + f"verilator failed with status {result.returncode}"
    return None


def run_bench(binary, arguments, raised):
    """Run one build's bench, its lines passed on but its failures line; its failure count, or None."""
    process = subprocess.Popen([str(binary), *arguments], stdout=subprocess.PIPE, text=True)
    failures = None
    built = None
    for line in process.stdout:
        line = line.rstrip("\n")
        match = re.fullmatch(r"failures = (\d+)", line)
        if match:
            failures = int(match.group(1))
            continue
        match = re.fullmatch(r"logic bench built with RaisedGap = ([01]):.*", line)
        if match:
            built = int(match.group(1))
        print(line, flush=True)
    status = process.wait()
    if status != 0:
        print(f"the logic bench stopped with status {status}", file=sys.stderr)
        return None
    if built != int(raised):
        print(f"the bench reports RaisedGap = {built}, where its build sets {int(raised)}", file=sys.stderr)
        return None
    if failures is None:
        print("the logic bench printed no failures line", file=sys.stderr)
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    builds = (("product", False, folder / "obj"), ("raised", True, folder / "obj_raised"))
    for name, raised, objects in builds:
        print(f"building the logic bench with Verilator: {name} build, RaisedGap = {int(raised)}, "
              f"into {objects.name}/", flush=True)
        error = build(objects, raised)
        if error:
            sys.stdout.write(error + "\n")
            print(f"the {name} build failed", file=sys.stderr)
            return 1
    print("built", flush=True)

    # The bench fails a missing kind of recorded sequence itself. The replays run on the product build.
    cases = ROOT / "tests" / "cases"
    replays = folder / "replays"
    replays.mkdir(exist_ok=True)
    recorded = sorted(str(present_rule(path, replays, raised=False)) for path in cases.glob("*_bench_*.txt"))
    sequence = str(cases / "trim_gap_sequence.txt")

    counts = {}
    for name, raised, objects in builds:
        if raised:
            print(f"running the raised build (RaisedGap = 1, {objects.name}/) on the cases of the raised-threshold "
                  f"rule: {', '.join(RAISED_CASES)}", flush=True)
            arguments = ["--cases", ",".join(RAISED_CASES), sequence]
        else:
            print(f"running the product build (RaisedGap = 0, {objects.name}/) on every case, with "
                  f"{len(recorded)} recorded trim sequences", flush=True)
            arguments = [sequence, *recorded]
        counts[name] = run_bench(objects / "logic_bench", arguments, raised)
        if counts[name] is None:
            return 1
        print(f"failures on the {name} build: {counts[name]}", flush=True)
    print(f"failures = {sum(counts.values())}", flush=True)
    record_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
