"""Record the sweep results"""

import subprocess
import sys
from pathlib import Path

RUN = Path("build/signoff/padpulsering_sweeps")
RECORD = Path("doc/sweeps.md")


def main():
    table = RUN / "spec" / "table.md"
    log = Path("build/sweeps.log")
    if not table.is_file() or not log.is_file():
        raise SystemExit(f"no sweep results in {table} and {log}; run make sweeps")
    verdict = log.read_text().strip().splitlines()[-1]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    RECORD.write_text(
        "# Sweeps outside CI\n\n"
        "This file is written by `make sweeps` (scripts/record_sweeps.py) from `signoff run "
        "sweeps/padpulsering_sweeps.toml`. It holds the trim search with mismatch samples at every corner, the "
        "tracking of the trim from 27 °C to 85 °C and the handover from a held 0 V on the whole transistor IP, which "
        "cost too much CPU time for CI. All figures are schematic.\n\n"
        f"Commit {commit}, verdict: {verdict}\n\n" + table.read_text()
    )
    print(f"recorded {table} in {RECORD}")


if __name__ == "__main__":
    sys.exit(main())
