"""Ratio of the drawn pulse gate's stage delay to the schematic's, in a ring of twelve"""

import argparse
import hashlib
import math
import re
import string
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "padpulsering.limits.toml"
LAYOUT = ROOT / "build" / "layout"
BUILD = ROOT / "build" / "gate_ratio"
PDK = Path("/opt/pdk/sky130A/libs.tech/combined")
CELLS = ["tap_buffers", "lo_buffers"]
TAPS = [f"v(tap{k})" for k in range(12)]

BANDS = (0, 63)
VTUNE = 0.9
# The range targets take the top at 1.3 V at ss_hot and the bottom at 0.5 V at ff_cold, so those corners add them.
ENDS = {"ss_hot": [(0, 1.3)], "ff_cold": [(63, 0.5)]}
T_RELEASE = 1e-9
T_FIRE = 2e-9
STEPS_PER_CYCLE = 100
SKIP = 1                    # rises of tap 0 left out: the launch
PERIODS = 3

# Period guesses near the schematic's periods of the gate as drawn; they set the time step and the longest run only.
GUESS_PS = {"tt": {(0, 0.9): 900, (63, 0.9): 5000},
            "ss_hot": {(0, 0.9): 1165, (63, 0.9): 7300, (0, 1.3): 1105},
            "ff_cold": {(0, 0.9): 640, (63, 0.9): 2600, (63, 0.5): 3040}}

# the schematic's wire estimates on the taps, which the drawn gate carries as wires
RING_WIRES = ("Cw", "Cr")


# measurement

def follow_pulse(tap_edges, start):
    """Time at which the pulse that leaves tap 0 at start comes back to tap 0, following it through taps 1 to 11."""
    time = start
    for tap in list(range(1, 12)) + [0]:
        later = tap_edges[tap][tap_edges[tap] > time]
        if not later.size:
            raise measure.MeasureError(f"the pulse from tap 0 at {start:.4g} s ends at tap {tap}")
        time = float(later[0])
    return time


def ring_period(tap_edges, skip=SKIP, periods=PERIODS):
    """Mean revolution time of the pulse that leaves tap 0 at its rise number skip, and the pulses in each turn.

    tap_edges holds the rising edges of the twelve taps, tap 0 first. The pulse is followed tap by tap, so its
    turn is one period, and the pulses in the ring are the rises of tap 0 within that turn. Every turn used must
    hold exactly one pulse, with one rise of every tap, or the run gives no figure.
    """
    if len(tap_edges) != 12:
        raise measure.MeasureError(f"{len(tap_edges)} taps given, the ring has 12")
    tap_edges = [np.asarray(edges, dtype=float) for edges in tap_edges]
    for tap, edges in enumerate(tap_edges):
        if not np.all(np.isfinite(edges)):
            raise measure.MeasureError(f"tap {tap} has an edge that is not a number")
        if np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"tap {tap}'s rising edges are not in time order")
    if tap_edges[0].size < skip + periods + 1:
        raise measure.MeasureError(f"tap 0 rose {tap_edges[0].size} times, {skip + periods + 1} needed")
    turns, pulses = [float(tap_edges[0][skip])], []
    for _ in range(periods):
        back = follow_pulse(tap_edges, turns[-1])
        inside = tap_edges[0][(tap_edges[0] >= turns[-1]) & (tap_edges[0] < back)]
        rises = measure.rises_between(tap_edges, turns[-1], back)
        pulses.append(int(inside.size))
        if rises != 12 * inside.size:
            raise measure.MeasureError(f"{rises} tap rises in the turn from {turns[-1]:.4g} s with "
                                       f"{inside.size} pulses, the taps do not rise alike")
        turns.append(back)
    if any(count != 1 for count in pulses):
        raise measure.MeasureError(f"pulses per period {pulses}, the ring must carry exactly one")
    return float((turns[-1] - turns[0]) / periods), pulses


def delay_ratio(extracted_period, schematic_period):
    """rho: the extracted ring's period over the schematic ring's, at the same band and vtune."""
    for name, value in (("extracted", extracted_period), ("schematic", schematic_period)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} period must be a positive number, got {value!r}")
    return extracted_period / schematic_period


def settings(corner):
    """The (band, vtune) settings that a corner measures: both end bands at 0.9 V, and the range target's end."""
    return [(band, VTUNE) for band in BANDS] + ENDS.get(corner, [])


def setting_name(band, vtune):
    """Figure and folder name of a setting; 0.9 V keeps the plain band name."""
    if not math.isfinite(vtune) or not 0 < vtune < 2:
        raise measure.MeasureError(f"vtune {vtune!r} V is out of the supply range")
    return f"band{band}" if abs(vtune - VTUNE) < 1e-9 else f"band{band}_vtune{vtune:.1f}".replace(".", "p")


def worst_ratio(ratios):
    """The largest rho of several, with its key: the setting where the drawing costs the most."""
    if not ratios:
        raise measure.MeasureError("no ratios given")
    key = max(ratios, key=lambda k: ratios[k])
    return key, ratios[key]


# netlists

def ring_without_wires(text):
    """pulse_ring with its tap and reset wire estimates taken out; all 24 must be found."""
    kept, dropped = [], []
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if re.fullmatch(r"(%s)\d+" % "|".join(RING_WIRES), name):
            dropped.append(name)
            continue
        kept.append(line)
    if len(dropped) != 12 * len(RING_WIRES):
        raise measure.MeasureError(f"found {len(dropped)} wire estimates in pulse_ring, expected {12 * len(RING_WIRES)}")
    return "\n".join(kept) + "\n"


def subckt_ports(text, name):
    """Ports of a .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), joined, re.M | re.I)
    if not match:
        raise measure.MeasureError(f"no .subckt {name}")
    return match.group(1).split()


def extracted_gate(path, schematic_text):
    """The extracted gate, checked to have the schematic's ports in the schematic's order."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no extracted gate at {path}; run layout/draw_gate.py first")
    text = path.read_text()
    ports, wanted = subckt_ports(text, "pulse_gate"), subckt_ports(schematic_text, "pulse_gate")
    if ports != wanted:
        raise measure.MeasureError(f"extracted ports {ports} differ from the schematic's {wanted}")
    if not re.search(r"^C\w*\s", text, re.M):
        raise measure.MeasureError(f"{path} holds no capacitors; it was not extracted with capacitance")
    return text


def circuit_lines(text):
    """A netlist's lines without comments and blank lines, which a comment's edit leaves alone."""
    return [line.split("$")[0].rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def drawn_schematic(layout, stale_ok=False):
    """The schematic that the drawing was made from; it must still be the project's, unless told otherwise."""
    path = Path(layout) / "pulse_gate_schematic.spice"
    if not path.is_file():
        raise measure.MeasureError(f"no copy of the drawn schematic at {path}; run layout/draw_gate.py first")
    text = path.read_text()
    current = (ROOT / "cells" / "pulse_gate.spice").read_text()
    if circuit_lines(text) != circuit_lines(current):
        if not stale_ok:
            raise measure.MeasureError("cells/pulse_gate.spice has changed since the drawing; run layout/draw_gate.py")
        print("note: cells/pulse_gate.spice has changed since the drawing; the figures are for the drawn gate")
    print(f"drawn_schematic_md5 = {hashlib.md5(text.encode()).hexdigest()}")
    return text


def corner_header(name):
    """Corner models as signoff includes them, from the corner table of the locked limits."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise measure.MeasureError(f"unknown corner {name}; the limits give {', '.join(corners)}")
    corner = corners[name]
    process, res, cap = corner["process"], corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = {"nom": "typical"}
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                               "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}.spice",
              f"rescap/res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}__lin.spice"]
    for file in files:
        if not (PDK / file).is_file():
            raise measure.MeasureError(f"the kit has no {PDK / file}")
        lines.append(f".include {PDK / file}")
    lines += [".option seed=1", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n", float(corner["vdd"])


# runs

def ring_run(folder, header, gate, ring, band, vtune, guess, stretch=1):
    """One ring run at a band and vtune, stopped after enough rises of tap 0; returns the taps' rising edges."""
    rises = SKIP + PERIODS + 1
    step = guess / STEPS_PER_CYCLE
    stop = T_FIRE + 1e-9 + 2 * stretch * (rises + 1) * guess
    control = string.Template(spice.body("gate_ratio.cir")).substitute(
        band_sources=spice.code_sources("b", "band", band), trim_sources=spice.code_sources("t", "trim", 0),
        rises=rises, step=f"{step:.4g}", stop=f"{stop:.4g}", taps=" ".join(TAPS))
    lines = [f"* Gate ratio ring, band {band}", f".include {header}", f".include {gate}"]
    lines += [f".include {Path(folder).parent / (cell + '.spice')}" for cell in CELLS]
    lines += [f".include {ring}",
              f".param vtune_v={vtune:g} t_release={T_RELEASE:.3g} t_fire={T_FIRE:.3g}",
              spice.body("ring.cir"), control, ".end"]
    spice.run("\n".join(lines) + "\n", folder)
    return measure.read_wrdata(Path(folder) / "taps.dat")


def measured_period(folder, header, gate, ring, band, vtune, guess, vdd):
    """Period of one case, rerun once with twice the time if the run held too few rises."""
    for stretch in (1, 2):
        wave = ring_run(folder, header, gate, ring, band, vtune, guess, stretch)
        edges = [measure.crossing_times(wave["time"], wave[tap], vdd / 2, "rise") for tap in TAPS]
        if len(edges[0]) >= SKIP + PERIODS + 1:
            return ring_period(edges)
    raise measure.MeasureError(f"{folder}: tap 0 rose {len(edges[0])} times in twice the planned run")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--layout", default=str(LAYOUT), help="folder of the drawing script's output")
    parser.add_argument("--stale-ok", action="store_true",
                        help="measure the drawn gate even though cells/pulse_gate.spice has changed since")
    args = parser.parse_args()
    layout = Path(args.layout)

    folder = BUILD / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header_text, vdd = corner_header(args.corner)
    header = folder / "header.spice"
    header.write_text(header_text)

    # the two gates as drawn, and their rings
    schematic_gate = folder / "pulse_gate_schematic.spice"
    schematic_gate.write_text(drawn_schematic(layout, args.stale_ok))
    extracted = folder / "pulse_gate_extracted.spice"
    extracted.write_text(extracted_gate(layout / "pulse_gate_pex.spice", schematic_gate.read_text()))
    ring_text = (ROOT / "cells" / "pulse_ring.spice").read_text()
    ring = folder / "pulse_ring.spice"
    ring.write_text(ring_text)
    bare_ring = folder / "pulse_ring_without_wires.spice"
    bare_ring.write_text(ring_without_wires(ring_text))
    cases = {"schematic": (schematic_gate, ring), "extracted": (extracted, bare_ring)}

    # one copy of the buffers for all runs, so that both cases load the taps alike
    for cell in CELLS:
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        (folder / f"{cell}.spice").write_text(text)
        print(f"{cell}_md5 = {hashlib.md5(text.encode()).hexdigest()}")

    # two runs a setting, two at a time
    jobs = {}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for band, vtune in settings(args.corner):
            guess = GUESS_PS[args.corner][(band, vtune)] * 1e-12
            name = setting_name(band, vtune)
            for case, (gate, ring) in cases.items():
                jobs[(case, name)] = pool.submit(measured_period, folder / f"{case}_{name}", header, gate, ring,
                                                 band, vtune, guess, vdd)
        results = {key: job.result() for key, job in jobs.items()}

    # figures
    ratios = {}
    for band, vtune in settings(args.corner):
        name = setting_name(band, vtune)
        for case in cases:
            period, pulses = results[(case, name)]
            print(f"period_{case}_{name}_ps = {period * 1e12:.2f}")
            print(f"pulses_{case}_{name} = {max(pulses)}")
        ratios[name] = delay_ratio(results[("extracted", name)][0], results[("schematic", name)][0])
        print(f"rho_{name} = {ratios[name]:.4f}")
    name, rho = worst_ratio(ratios)
    print(f"rho_worst = {rho:.4f} ({name})")


if __name__ == "__main__":
    spice.run_bench(main, errors=(measure.MeasureError, OSError))
