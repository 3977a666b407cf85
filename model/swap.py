"""Block swaps in the behavioural loop"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BLOCKS = ["pulse_ring", "tap_buffers", "lo_buffers", "gap_detector", "ref_buffer", "sspd", "loop_filter",
          "tspc_divider", "pfd", "charge_pump", "bias"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# corner: fet models, resistor and capacitor parameters, rescap corner, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "ss_hot": ("ss", "high", "high", 85, 1.71),
    "ff_cold": ("ff", "low", "low", -40, 1.89),
}

F_REF = 50e6
N = 10
F_TARGET = N * F_REF
START_ERROR = 25e-12
T_REFERENCE = 40e-9
T_CLOSE = 39e-9
STEP = 10e-12

# behavioural ring: band 22, vtune from its tuning law
BEHAVIOURAL_BAND = 22
BEHAVIOURAL_BAND_GHZ = 0.96 / (1 + 0.041 * BEHAVIOURAL_BAND)
BEHAVIOURAL_GAIN = 0.2 * BEHAVIOURAL_BAND_GHZ * 1e9
BEHAVIOURAL_VTUNE = 0.9 + (F_TARGET / (BEHAVIOURAL_BAND_GHZ * 1e9) - 1) / 0.2

# transistor ring: band, trim and vtune for 500 MHz at tt, and a nominal gain for the start correction
TRANSISTOR_BAND = 26
TRANSISTOR_TRIM = 28
TRANSISTOR_VTUNE = 0.922
TRANSISTOR_GAIN = 80e6

# first divider edge after enable, in div_out rising edges, and its delay
DIVIDER_COUNT = {"behavioural": N, "transistor": 8}
DIVIDER_DELAY = {"behavioural": 0.03e-9, "transistor": 0.24e-9}

# first divider edge after the first reference edge
MIN_DIVIDER_LAG = 0.2e-9

# first fire guess: the behavioural deck's buffer delays, fire ramp and count of ring cycles
REFERENCE_DELAY = 15.7e-12
SAMPLER_DELAY = 110.65e-12
FIRE_RAMP_HALF = 25e-12
FIRE_CYCLES = 17

# loop instances: name, block, deck nets of the ports not named like their net
# Ports are read from each subcircuit, so a block may gain or lose a port without a change here.
INSTANCES = [
    ("Xring", "pulse_ring", {}),
    ("Xtaps", "tap_buffers", {}),
    ("Xlo", "lo_buffers", {}),
    ("Xgap", "gap_detector", {}),
    ("Xref", "ref_buffer", {}),
    ("Xsspd", "sspd", {"en": "sspd_enable", "ibias": "ib_gm", "icp": "sspd_out"}),
    ("Xfilter", "loop_filter", {}),
    ("Xdivider", "tspc_divider", {"en": "helper_enable"}),
    ("Xpfd", "pfd", {"en": "helper_enable"}),
    ("Xpump", "charge_pump", {"en": "helper_enable", "dz_en": "dead_zone", "ibias": "ib_cp", "vtune": "pump_out"}),
    ("Xbias", "bias", {"en": "bias_enable"}),
]
NETS = ({f"tap{k}" for k in range(12)} | {f"lo_tap{k}" for k in range(4)} | {f"lo{k}" for k in range(4)}
        | {f"band{k}" for k in range(6)} | {f"trim{k}" for k in range(6)} | {f"n{k}" for k in range(4)}
        | {"sample_out", "div_out", "gap_short", "ref_in", "ref_clk", "sample_clk", "vtune", "preset", "vpreset",
           "fb", "fb_b", "idle_b", "fire", "div_clk", "up", "dn", "ib_cp", "ib_gm", "vdd", "sspd_enable",
           "sspd_out", "helper_enable", "dead_zone", "pump_out", "pump_pulse", "bias_enable"})

SAVED = ["v(lo0)", "v(sample_out)", "v(sample_clk)", "v(ref_clk)", "v(div_clk)", "v(div_out)", "v(vtune)",
         "i(vsspd_sense)", "i(vhelper_sense)"]


class SwapError(RuntimeError):
    pass


def header(corner):
    """Kit models for one corner, from PDK_ROOT."""
    fet, parameters, rescap, temperature, vdd = CORNERS[corner]
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise SwapError(f"no kit models under {combined}; set PDK_ROOT")
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{parameters}.spice",
        f"continuous/parameters_cap_{parameters}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [f"* {corner} models",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [".option seed=1", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines), vdd


def code_sources(name, code, bits=6):
    """Static control bits."""
    lines = []
    for bit in range(bits):
        level = "{vdd}" if (int(code) >> bit) & 1 else "0"
        lines.append(f"V{name}{bit} {name}{bit} 0 {level}")
    return "\n".join(lines)


def ports(path, name):
    """Port names of a subcircuit, continuation lines included."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
    raise SwapError(f"no subcircuit {name} in {path}")


def instance(name, block, nets, transistor):
    """Instance line of a block, transistor or behavioural, with its ports tied by name."""
    if block in transistor:
        cell, path = block, ROOT / "cells" / f"{block}.spice"
    else:
        cell, path = block + "_bhv", ROOT / "model" / "blocks.spice"
    tied = []
    for port in ports(path, cell):
        net = "0" if port == "vss" else nets.get(port, port)
        if net != "0" and net not in NETS:
            raise SwapError(f"{cell} has a port {port} that the loop deck does not know")
        tied.append(net)
    return f"{name} " + " ".join(tied) + f" {cell}"


def deck(corner, transistor, setup, stop):
    """One loop deck, the named blocks on transistors and the rest behavioural."""
    models, _ = header(corner)
    line = {block: instance(name, block, nets, transistor) for name, block, nets in INSTANCES}
    title = ", ".join(sorted(transistor)) if transistor else "none"
    lines = [f"* Loop swap, on transistors: {title}", models]

    # transistor blocks, then the behavioural ones
    if "pfd" in transistor:
        lines.append(f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / KIT_CELLS}")
    if "pulse_ring" in transistor:
        lines.append(f".include {ROOT / 'cells' / 'pulse_gate.spice'}")
    lines += [f".include {ROOT / 'cells' / (block + '.spice')}" for block in BLOCKS if block in transistor]
    lines.append(f".include {ROOT / 'model' / 'blocks.spice'}")

    lines.append(f"""
* supply
Vdd vdd 0 {{vdd}}

* 50 MHz reference, 50 ohm source with 0.5 ns edges
Vref ref_source 0 PULSE(0 {{vdd}} {T_REFERENCE - 0.25e-9:.6g} 0.5n 0.5n 9.5n 20n)
Rref ref_source ref_in 50

* controls
* The ring is released from idle at 0.5 ns and the filter is held at the start vtune until 39 ns. The sampler
* is on from 1 ns, as the behavioural deck keeps it on; with en high in the operating point the kit's sampler
* stopped the time step at the start. One enable starts the divider, pfd and pump, as on the top level.
Vfire fire 0 PWL(0 0 {setup['t_fire']:.6g} 0 {setup['t_fire'] + 50e-12:.6g} {{vdd}})
Vidle_b idle_b 0 PWL(0 0 0.5n 0 0.6n {{vdd}})
Vhelper_enable helper_enable 0 PWL(0 0 {setup['t_helper_enable']:.6g} 0 {setup['t_helper_enable'] + 50e-12:.6g} {{vdd}})
Vsspd_enable sspd_enable 0 PWL(0 0 1n 0 1.1n {{vdd}})
Vdead_zone dead_zone 0 {{vdd}}
Vbias_enable bias_enable 0 {{vdd}}
Vpreset preset 0 PWL(0 {{vdd}} {T_CLOSE:.6g} {{vdd}} {T_CLOSE + 0.1e-9:.6g} 0)
Vpreset_level vpreset 0 {setup['vtune']:.5f}
Vfb fb 0 0
Vfb_b fb_b 0 {{vdd}}

* band, trim and N
{code_sources('band', setup['band'])}
{code_sources('trim', setup['trim'])}
{code_sources('n', N, bits=4)}

* ring and its buffers
{line['pulse_ring']}
{line['tap_buffers']}
{line['lo_buffers']}
Clo0 lo0 0 100f
Clo1 lo1 0 100f
Clo2 lo2 0 100f
Clo3 lo3 0 100f
{line['gap_detector']}

* sampling loop
{line['ref_buffer']}
{line['sspd']}
Vsspd_sense sspd_out vtune 0
{line['loop_filter']}

* helper loop
{line['tspc_divider']}
{line['pfd']}
{line['charge_pump']}
Vhelper_sense pump_out vtune 0
{line['bias']}

* filter starts at the preset vtune
.ic v(vtune)={setup['vtune']:.5f} v(xfilter.n1)={setup['vtune']:.5f}

* Keep the default sparse solver: with KLU the time step collapsed at the first sample when the kit's
* loop filter met the behavioural sampler.
.save {' '.join(SAVED)}
.tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat {' '.join(SAVED)}
quit
.endc
.end
""")
    return "\n".join(lines)


def simulate(text, folder):
    """Run one deck in its own folder on one thread; return the waveforms and the CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    # 15 digits: steps at a breakpoint print apart
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=15\n")
    (folder / "loop.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    if result.returncode != 0 or not (folder / "loop.dat").is_file():
        tail = "\n".join(log.splitlines()[-15:])
        raise SwapError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return measure.read_wrdata(folder / "loop.dat"), cpu


def rising(wave, node, vdd):
    """Mid-rail rising edges of a node."""
    return measure.crossing_times(wave["time"], wave[node], vdd / 2, "rise")


def first_error(wave, vdd):
    """Sampled error at the first reference edge after the loop closes."""
    samples = rising(wave, "v(sample_clk)", vdd)
    samples = samples[samples > T_CLOSE]
    if samples.size == 0:
        raise SwapError("no sampling edge in the start run")
    return float(measure.phase_errors(samples[:1], rising(wave, "v(sample_out)", vdd))[0])


def helper_enable(wave, vdd, kind):
    """Enable time that puts the first divider edge just after the first reference edge."""
    divided = rising(wave, "v(div_out)", vdd)
    reference = rising(wave, "v(ref_clk)", vdd)
    reference = reference[reference > T_CLOSE][0]
    count = DIVIDER_COUNT[kind]
    predicted = divided + DIVIDER_DELAY[kind]
    period = float(np.median(np.diff(divided)))

    # first divider edge 0.2 ns to one ring period after the reference edge
    offsets = predicted - reference
    candidates = np.flatnonzero((offsets > MIN_DIVIDER_LAG) & (offsets <= MIN_DIVIDER_LAG + period))
    candidates = candidates[candidates >= count - 1]
    if candidates.size == 0:
        raise SwapError("no div_out edge lands in the window after the first reference edge")
    best = candidates[0]

    # enable half a period before the first counted edge
    first_counted = best - count + 1
    return float(divided[first_counted] - period / 2), float(offsets[best])


def start(arguments, transistor, vdd, folder):
    """Preset vtune and fire time so that the first sample sees the start error."""
    ring = "pulse_ring" in transistor
    setup = {
        "band": arguments.band if arguments.band is not None else (TRANSISTOR_BAND if ring else BEHAVIOURAL_BAND),
        "trim": TRANSISTOR_TRIM if ring else 0,
        "vtune": arguments.vtune if arguments.vtune is not None else (TRANSISTOR_VTUNE if ring else BEHAVIOURAL_VTUNE),
    }
    gain = TRANSISTOR_GAIN if ring else BEHAVIOURAL_GAIN
    period = 1 / F_TARGET
    setup["t_fire"] = (T_REFERENCE + REFERENCE_DELAY + START_ERROR - SAMPLER_DELAY - FIRE_RAMP_HALF
                       - (FIRE_CYCLES + 1 / 24) * period)
    setup["t_helper_enable"] = T_REFERENCE - 9.25 * period
    stop = T_REFERENCE + 3e-9
    cpu_total = 0.0
    previous = None

    # short runs past the first sample: frequency, then fire time
    for attempt in range(5):
        print(f"start run {attempt + 1}: vtune {setup['vtune']:.4f} V, fire at {setup['t_fire'] * 1e9:.4f} ns",
              flush=True)
        wave, cpu = simulate(deck(arguments.corner, transistor, setup, stop), folder / f"start{attempt + 1}")
        cpu_total += cpu
        ring_edges = rising(wave, "v(lo0)", vdd)
        ring_edges = ring_edges[ring_edges < T_CLOSE]
        if ring_edges.size < 8:
            raise SwapError(f"the ring gave {ring_edges.size} LO0 edges before the loop closed")
        frequency = measure.mean_frequency(ring_edges[3:])
        error = first_error(wave, vdd)
        print(f"  ring at {frequency / 1e6:.3f} MHz, first sample {error * 1e12:.2f} ps "
              f"({cpu:.0f} s CPU)", flush=True)

        # the transistor ring needs its preset vtune corrected first
        if ring and abs(frequency / F_TARGET - 1) > 2e-4:
            setup["vtune"] += (F_TARGET - frequency) / gain
            continue
        if abs(error - START_ERROR) < 1e-12:
            break

        # secant step on the fire time
        # The kit's sampler stops loading sample_out when it opens, part-way up the first sampled edge, so that
        # edge moves by only about a quarter of a fire-time step.
        slope = 1.0
        if previous is not None and previous[0] != setup["t_fire"]:
            slope = float(np.clip((error - previous[1]) / (setup["t_fire"] - previous[0]), 0.1, 2.0))
        previous = (setup["t_fire"], error)
        setup["t_fire"] += (START_ERROR - error) / slope
    else:
        raise SwapError("the start did not settle in five short runs")

    # helper enable from the last start run's div_out edges
    kind = "transistor" if "tspc_divider" in transistor else "behavioural"
    setup["t_helper_enable"], offset = helper_enable(wave, vdd, kind)
    print(f"helper enabled at {setup['t_helper_enable'] * 1e9:.3f} ns, first divider edge expected "
          f"{offset * 1e9:.2f} ns after the reference edge", flush=True)
    return setup, cpu_total


def parse():
    parser = argparse.ArgumentParser(description="Loop at 500 MHz with chosen blocks on transistors.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--transistor", default="",
                        help="comma-separated blocks on transistors, 'none' or 'all'; " + ", ".join(BLOCKS))
    parser.add_argument("--stop", default="0.6u", help="simulated time, e.g. 0.6u or 600n")
    parser.add_argument("--out", default="/tmp/swap", help="run folder")
    parser.add_argument("--band", type=int, help="band code instead of the preset one")
    parser.add_argument("--vtune", type=float, help="start vtune in volts instead of the preset one")
    arguments = parser.parse_args()

    # block list
    names = [name.strip() for name in arguments.transistor.split(",") if name.strip()]
    if names == ["all"]:
        names = list(BLOCKS)
    elif names == ["none"]:
        names = []
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        parser.error(f"unknown blocks {', '.join(unknown)}; choose from {', '.join(BLOCKS)}")
    arguments.blocks = set(names)

    # simulated time
    scale = {"u": 1e-6, "n": 1e-9}
    text = arguments.stop.strip().lower().removesuffix("s")
    try:
        arguments.stop_time = float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except ValueError:
        parser.error(f"cannot read the stop time {arguments.stop!r}")
    if arguments.stop_time < T_REFERENCE + 12 / F_REF:
        parser.error("the stop time leaves fewer than twelve reference cycles")
    return arguments


def main():
    arguments = parse()
    transistor = arguments.blocks
    folder = Path(arguments.out)
    _, vdd = header(arguments.corner)
    wall = time.time()
    names = ", ".join(block for block in BLOCKS if block in transistor) or "none"
    print(f"corner {arguments.corner}, on transistors: {names}", flush=True)

    # start timing
    setup, start_cpu = start(arguments, transistor, vdd, folder)

    # closed loop
    print(f"closed loop, {arguments.stop_time * 1e6:.3g} us of simulated time", flush=True)
    wave, cpu = simulate(deck(arguments.corner, transistor, setup, arguments.stop_time), folder / "closed")
    print(f"  done in {cpu:.0f} s CPU", flush=True)

    # sampled phase error per reference cycle
    samples = rising(wave, "v(sample_clk)", vdd)
    samples = samples[samples > T_CLOSE]
    errors = measure.phase_errors(samples, rising(wave, "v(sample_out)", vdd))
    np.savetxt(folder / "phase_error.txt", np.column_stack([samples, errors]), header="time error")
    print("sampled error per reference cycle (ps):", flush=True)
    for row in range(0, errors.size, 10):
        print("  " + " ".join(f"{value * 1e12:7.2f}" for value in errors[row:row + 10]), flush=True)

    # LO0 frequency and lock over the last ten reference cycles
    lo = rising(wave, "v(lo0)", vdd)
    decision = measure.lock_decision(lo, samples, N, errors)
    frequency = measure.mean_frequency(lo, samples[-11], samples[-1])

    # first divider edge against its reference edge
    divided = rising(wave, "v(div_clk)", vdd)
    reference = rising(wave, "v(ref_clk)", vdd)
    divider_offset = float(divided[0] - reference[np.argmin(np.abs(reference - divided[0]))]) if divided.size else None

    results = {
        "corner": arguments.corner,
        "transistor": names.replace(", ", ","),
        "first_error_ps": f"{errors[0] * 1e12:.2f}",
        "final_error_ps": f"{decision['final_error_ps']:.2f}",
        "error_spread_ps": f"{decision['error_spread_ps']:.3f}",
        "lo0_frequency_mhz": f"{frequency / 1e6:.5f}",
        "freq_error_ppm": f"{decision['freq_error_ppm']:.2f}",
        "locked": decision["locked"],
        "divider_offset_ns": "none" if divider_offset is None else f"{divider_offset * 1e9:.3f}",
        "vtune_final_v": f"{float(np.mean(wave['v(vtune)'][-200:])):.4f}",
        "sim_time_us": f"{arguments.stop_time * 1e6:.3g}",
        "cpu_s": f"{cpu:.0f}",
        "start_cpu_s": f"{start_cpu:.0f}",
        "wall_s": f"{time.time() - wall:.0f}",
    }
    (folder / "summary.txt").write_text("".join(f"{key} = {value}\n" for key, value in results.items()))
    for key, value in results.items():
        print(f"{key} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SwapError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
