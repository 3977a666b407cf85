"""Loop bandwidth on the drawn gate's loads"""

import os
import re
import subprocess
import sys
from pathlib import Path

import blocks
import fits
import gate_ratio
import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_linear  # noqa: E402

# DRAWN_TARGETS in the environment, in MHz and separated by commas, replaces the three targets for runs outside CI.
TARGETS = tuple(float(mhz) * 1e6 for mhz in os.environ.get("DRAWN_TARGETS", "400,500,650").split(","))
# The drawn ring runs 1.18 to 1.43 times slower than the schematic's (layout guide, section Delay ratio), so the
# survey plans its segments at this share of the schematic's band guess.
DRAWN_SPEED = 0.65


def gate_subckt(text, name="pulse_gate"):
    """The one .subckt of name in a netlist, from its first line to its .ends."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise measure.MeasureError(f"{len(starts)} definitions of {name} in the netlist, one needed")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] in ([".ends"], [".ENDS"])), None)
    if end is None:
        raise measure.MeasureError(f"{name} has no .ends")
    return start, end


def with_gate(netlist_text, gate_text):
    """The netlist with its pulse_gate replaced by gate_text's, which must define pulse_gate once."""
    start, end = gate_subckt(netlist_text)
    gate_lines = gate_text.splitlines()
    gate_start, gate_end = gate_subckt(gate_text)
    lines = netlist_text.splitlines()
    return "\n".join(lines[:start] + gate_lines[gate_start:gate_end + 1] + lines[end + 1:]) + "\n"


def draw(folder, schematic):
    """Draw, check and extract the gate from schematic into folder; returns the extracted gate's text."""
    for script, arguments in (("draw_gate.py", ["--out", str(folder), "--schematic", str(schematic)]),
                              ("lvs_gate.py", ["--dir", str(folder)])):
        result = subprocess.run([sys.executable, str(ROOT / "layout" / script), *arguments], capture_output=True,
                                text=True)
        (folder / f"{Path(script).stem}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise measure.MeasureError(f"layout/{script} failed (exit {result.returncode}), see {folder}")
        for line in result.stdout.splitlines():
            if re.match(r"(drc_errors|klayout_drc_errors|lvs) = ", line):
                print(f"drawn gate: {line}", flush=True)
    return gate_ratio.extracted_gate(folder / "pulse_gate_pex.spice", Path(schematic).read_text())


def main():
    env = spice.corner()
    print(f"drawn loads bench at {env['name']}: the drawn gate's extraction in the ring, loop at "
          + ", ".join(f"{target / 1e6:.0f}" for target in TARGETS) + " MHz", flush=True)

    # the gate of this run's netlist, drawn and extracted
    netlist_text = Path(env["netlist"]).read_text()
    start, end = gate_subckt(netlist_text)
    folder = env["dir"] / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "pulse_gate_netlist.spice"
    schematic.write_text("* Pulse gate\n\n" + "\n".join(netlist_text.splitlines()[start:end + 1]) + "\n")
    extracted = draw(folder, schematic)

    # the extracted gate in place of the schematic's, and the ring without the wires that the drawing carries
    netlist = env["dir"] / "netlist_drawn.spice"
    netlist.write_text(with_gate(netlist_text, extracted))
    ring = env["dir"] / "pulse_ring_drawn.spice"
    ring.write_text(gate_ratio.ring_without_wires((ROOT / "cells" / "pulse_ring.spice").read_text()))
    spice.use_view(netlist, [ring, ROOT / "cells" / "padpulsering.spice"])
    drawn = dict(spice.corner(), speed=DRAWN_SPEED)

    # the blocks bench's survey, filter, tuning gain and sampler at each target, on this view
    _, _, filtered, gains, sampled = blocks.loop_blocks(drawn, targets=TARGETS, with_pump=False, large_signal=None)
    for target in TARGETS:
        tag = f"{target / 1e6:.0f}"
        if target not in gains:
            print(f"no loop at {tag} MHz on the drawn loads; its rows are not printed", file=sys.stderr, flush=True)
            continue
        params = blocks.loop_params(gains[target], sampled[target], filtered)
        figures = loop_linear.loop_figures(params)
        print(f"loop at {tag} MHz on the drawn loads: band {gains[target]['code']}, vtune "
              f"{gains[target]['vtune']:.4f} V, Kv/f {gains[target]['kv_rel']:.4f} /V, crossover "
              f"{figures['crossover_hz'] / 1e6:.3f} MHz, phase margin {figures['phase_margin_deg']:.1f} deg, "
              f"bandwidth {figures['bandwidth_hz'] / 1e6:.3f} MHz, peaking {figures['peaking_db']:.2f} dB",
              flush=True)
        print(f"band_{tag} = {gains[target]['code']}")
        print(f"vtune_{tag}_v = {gains[target]['vtune']:.4f}")
        print(f"kv_rel_{tag} = {gains[target]['kv_rel']:.4f}")
        print(f"kv_drift_{tag}_ppm = {gains[target]['drift'] * 1e6:.1f}")
        print(f"charge_slope_{tag}_fc_per_ps = {sampled[target]['charge_slope'] * 1e3:.5f}")
        print(f"crossover_{tag}_mhz = {figures['crossover_hz'] / 1e6:.4f}")
        print(f"phase_margin_{tag}_deg = {figures['phase_margin_deg']:.2f}")
        print(f"bw_{tag}_mhz = {figures['bandwidth_hz'] / 1e6:.4f}")
        print(f"peaking_{tag}_db = {figures['peaking_db']:.3f}")
    print(f"filter_r_kohm = {filtered['r'] / 1e3:.3f}")


if __name__ == "__main__":
    spice.run_bench(main, (loop_linear.LoopError, fits.FitError, blocks.BenchError, measure.MeasureError))
