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
# netlist and parents that replace the corner's for the rest of a bench, as set by use_view
VIEW = {}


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
        "netlist": str(VIEW.get("netlist", os.environ["SIGNOFF_NETLIST"])),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def use_view(netlist, parents):
    """Run every later deck of this bench on another netlist of the leaf blocks and other parent files."""
    for path in [netlist, *parents]:
        if not Path(path).is_file():
            raise SimulationError(f"no view file at {path}")
    VIEW.update(netlist=Path(netlist), parents=[Path(path) for path in parents])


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
    parents = VIEW.get("parents", [ROOT / parent for parent in PARENTS])
    lines += [f".include {parent}" for parent in parents]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, folder, name="run"):
    """Run one deck in its own folder, one thread; fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # 15 digits: steps at a breakpoint print apart
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=15\n")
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


SUPPLIES = {"0", "gnd", "vss", "vdd"}
FET = re.compile(r"^sky130_fd_pr__[np]fet_")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_")


def joined(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(line):
    """Kind ("fet" or "two") and nodes of a transistor or a two-terminal element; fets as (d, g, s, b)."""
    words = line.split()
    if words[0][0] in "CRcr":
        return "two", words[1:3]
    if words[0][0] in "Xx":
        model = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
        if FET.match(words[model]) and model == 5:
            return "fet", words[1:5]
        if CAPACITOR.match(words[model]) and model == 3:
            return "two", words[1:3]
    raise SimulationError(f"no cone through this element: {line}")


def cone_lines(lines, inputs):
    """Element lines that the input nets drive, through fet gates to drains and sources; returns them and the nets.

    A kept fet whose gate lies outside the cone fails, since it would be left undriven.
    """
    elements = [(line, *element_nodes(line)) for line in lines if line.strip() and line[0] not in "*."]
    nets = set(inputs)
    grown = True
    while grown:
        grown = False
        for _, kind, nodes in elements:
            if kind == "fet" and nodes[1] in nets:
                for node in (nodes[0], nodes[2]):
                    if node not in SUPPLIES and node not in nets:
                        nets.add(node)
                        grown = True
    kept = []
    for line, kind, nodes in elements:
        if any(node in nets for node in nodes):
            if kind == "fet" and nodes[1] not in nets and nodes[1] not in SUPPLIES:
                raise SimulationError(f"the cone of {', '.join(sorted(inputs))} leaves a gate undriven: {line}")
            kept.append(line)
    return kept, nets


def forward_cone(text, cell, inputs, name):
    """A cell cut to the devices that some of its input ports drive, with the cell's ports, under a new name.

    For runs in which the other inputs are held: the held devices would cost time and move nothing. Returns the
    subcircuit's text and the ports that it still drives.
    """
    lines = joined(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} definitions of {cell} where one is needed")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] in ([".ends"], [".ENDS"])), None)
    if end is None:
        raise SimulationError(f"{cell} has no .ends")
    ports = lines[start].split()[2:]
    missing = [net for net in inputs if net not in ports]
    if missing:
        raise SimulationError(f"{cell} has no port {', '.join(missing)}")
    kept, nets = cone_lines(lines[start + 1:end], inputs)
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *kept, f".ends {name}"]) + "\n"
    return text, [port for port in ports if port in nets]


def cut_taps(text, netlist, taps, name="tap_buffers_cut"):
    """A deck whose tap buffers and LO stage input load keep only the paths from the taps that it drives.

    text holds one tap buffer instance and the stage's input load (lo_load.cir); netlist defines tap_buffers.
    """
    if len(re.findall(r" tap_buffers\n", text)) != 1:
        raise SimulationError("the deck holds no single tap buffer instance to cut")
    cone, driven = forward_cone(Path(netlist).read_text(), "tap_buffers", taps, name)
    load = [line for line in joined(body("lo_load.cir")) if line.strip() and line[0] not in "*."]
    if not all(line in text.splitlines() for line in load):
        raise SimulationError("the deck does not hold the LO stage's input load to cut")
    kept, _ = cone_lines(load, [net for net in driven if net.startswith("lo_tap")])
    dropped = set(load) - set(kept)
    lines = [line for line in text.splitlines() if line not in dropped]
    return cone + "\n".join(lines).replace(" tap_buffers\n", f" {name}\n") + "\n"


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
