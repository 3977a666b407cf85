"""CPU time of each bench in a sign-off run"""

import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def bench_names(config):
    """Bench names of a configuration, in its order."""
    return [bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])]


def main(config, build="build/signoff"):
    name = Path(config).stem
    folder = Path(build) / name
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}")

    # gather each run's own figure
    seconds, runs = defaultdict(float), defaultdict(int)
    for path in sorted(folder.rglob("cpu_time_s.txt")):
        parts = path.relative_to(folder).parts
        bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
        try:
            seconds[bench] += float(path.read_text().split()[0])
        except (IndexError, ValueError):
            raise SystemExit(f"{path} holds no number")
        runs[bench] += 1

    # one line a bench, then the total
    print(f"CPU time by bench, {name}:")
    missing = 0
    for bench in bench_names(config):
        if bench in seconds:
            print(f"  {bench:<12} {seconds[bench] / 60:7.1f} min in {runs[bench]} runs")
        else:
            print(f"  {bench:<12}   no figure (the bench left no CPU time, so it did not finish)")
            missing += 1
    total = sum(seconds.values())
    print(f"  {'total':<12} {total / 60:7.1f} min over the benches that finished, {missing} without a figure")
    return 0 if seconds else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_report.py CONFIG")
    sys.exit(main(sys.argv[1]))
