"""Reset test runner"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spice import record_cpu  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "reset_test.vvp"

    print("building the reset test with iverilog", flush=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
         str(ROOT / "tb" / "reset_test.sv"), *sources],
        capture_output=True, text=True,
    )
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0:
        print(f"iverilog failed with status {build.returncode}", file=sys.stderr)
        return 1

    print("running the reset test", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0 or "unknown_outputs = " not in run.stdout:
        print(f"vvp failed with status {run.returncode}", file=sys.stderr)
        return 1
    record_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
