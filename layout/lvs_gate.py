"""Netgen LVS of the drawn pulse gate"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "pulse_gate.spice"
BUILD = ROOT / "build" / "layout"
SETUP = Path("/opt/pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl")
CELL = "pulse_gate"


def schematic_without_wires(text):
    """The schematic less its ideal wire capacitors, which the layout draws as wires."""
    kept, dropped = [], []
    for line in text.splitlines():
        if re.match(r"^\s*C\w*\s", line, re.I):
            dropped.append(line.split()[0])
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def circuit_lines(text):
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(BUILD))
    build = Path(parser.parse_args().dir)
    layout = build / f"{CELL}_lvs.spice"
    if not layout.is_file():
        print(f"no extracted netlist {layout}; run layout/draw_gate.py first", file=sys.stderr)
        sys.exit(1)
    drawn = build / f"{CELL}_schematic.spice"
    if not drawn.is_file():
        print(f"no copy of the drawn schematic {drawn}; run layout/draw_gate.py first", file=sys.stderr)
        sys.exit(1)
    if circuit_lines(drawn.read_text()) != circuit_lines(SCHEMATIC.read_text()):
        print(f"note: {SCHEMATIC} has changed since the drawing; this compares the drawn copy")
    text, dropped = schematic_without_wires(drawn.read_text())
    source = build / "schematic_lvs.spice"
    source.write_text(text)
    print("left out of the comparison, as wires in the layout: " + (", ".join(dropped) or "nothing"))
    report = build / "lvs.out"
    result = subprocess.run(["netgen", "-batch", "lvs", f"{layout} {CELL}", f"{source} {CELL}", str(SETUP),
                             str(report)], cwd=build, capture_output=True, text=True, timeout=600)
    (build / "netgen.log").write_text(result.stdout + result.stderr)
    if not report.is_file():
        print("netgen wrote no report", file=sys.stderr)
        sys.exit(1)
    summary = report.read_text()
    matched = "Netlists match uniquely" in summary or "Circuits match uniquely" in summary
    for line in summary.splitlines():
        if re.search(r"match|Number of devices|Number of nets|mismatch|do not match", line, re.I):
            print(line.strip())
    print(f"lvs = {'match' if matched else 'mismatch'}")
    sys.exit(0 if matched else 1)


if __name__ == "__main__":
    main()
