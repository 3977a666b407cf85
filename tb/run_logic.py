"""Logic bench runner"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spice import record_cpu  # noqa: E402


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
    recorded = sorted(str(path) for path in cases.glob("*_bench_*.txt"))
    print(f"running the logic bench with {len(recorded)} recorded trim sequences", flush=True)
    run = subprocess.run([str(folder / "obj" / "logic_bench"), str(cases / "trim_gap_sequence.txt"), *recorded])
    if run.returncode != 0:
        print(f"the logic bench stopped with status {run.returncode}", file=sys.stderr)
        return 1
    record_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
