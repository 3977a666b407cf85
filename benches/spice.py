"""Run ngspice decks for the command benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LO_STAGE = re.compile(r"^Xlo .* lo_buffers\n", re.M)
MIXER_LOADS = re.compile(r"^(\* mixer switch gates.*\n)?(XCl\d lo\d .*\n)+", re.M)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARENTS = ["cells/pulse_ring.spice", "cells/padpulsering.spice"]


class SimulationError(RuntimeError):
    pass


def corner():
    """Read the corner that signoff hands to a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def code_sources(prefix, name, code, bits=6):
    """Static control bits from a register, through 200 ohm."""
    lines = []
    for bit in range(bits):
        level = "{vdd}" if (int(code) >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"R{prefix}{bit} {name}{bit}_src {name}{bit} 200")
    return "\n".join(lines)


def deck(title, body, params=None, kit_cells=False):
    """Assemble a run deck: models, cells, parents, then the body."""
    env = corner()
    lines = [f"* {title}", f".include {env['header']}"]
    if kit_cells:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines.append(f".include {pdk}/{KIT_CELLS}")
    lines.append(f".include {env['netlist']}")
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, folder, name="run"):
    """Run one deck in its own folder, one thread; fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors[:5]) or log[-800:]
        raise SimulationError(f"ngspice failed in {folder}/{name}.sp (exit {result.returncode}):\n{tail}")
    return folder


def body(deck_name):
    """Text of a bench deck under benches/decks."""
    return (ROOT / "benches" / "decks" / deck_name).read_text()


def without_lo(text):
    """A ring deck with the LO stage and the mixer's gates replaced by the stage's input load."""
    if len(LO_STAGE.findall(text)) != 1 or len(MIXER_LOADS.findall(text)) != 1:
        raise SimulationError("the deck holds no single LO stage with its mixer loads to replace")
    text = LO_STAGE.sub(lambda _: body("lo_load.cir"), text)
    return MIXER_LOADS.sub("", text)


def record_cpu():
    """Print the bench's CPU time, own and ngspice's, and leave it in the run folder."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    print(f"cpu_time_s = {seconds:.0f}", flush=True)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        (Path(folder) / "cpu_time_s.txt").write_text(f"{seconds:.1f}\n")
    return seconds


def run_bench(main, errors=()):
    """Run a bench, print its CPU time, and exit non-zero when a simulation or a measurement fails."""
    try:
        main()
    except (SimulationError, ValueError, *errors) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    record_cpu()
