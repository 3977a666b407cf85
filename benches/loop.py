"""Loop bench: presets from settled ring runs and whole-IP open runs, cycles on transistors, then the settling run."""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import blocks
import controller_run
import lo_timing
import measure
import ring_runs
import spice
import tuning

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import behavioural  # noqa: E402



def whole_number(name, default, low, high):
    """A whole number from the environment within [low, high], or the default where the variable is unset."""
    text = os.environ.get(name, "").strip()
    if not text:
        return default
    if not re.fullmatch(r"[0-9]+", text) or not low <= int(text) <= high:
        raise SystemExit(f"loop bench: {name}={text!r} must be a whole number from {low} to {high}")
    return int(text)


F_REF = 50e6
SETTLE_CYCLES = 60
# N from 8 to 13 is the divide register's range, 400 to 650 MHz. The transistor cycles need ten for the spur and the
# LO gaps, and the settling run must hold one sample more than they do within its count limit.
N = whole_number("LOOP_N", 10, 8, 13)
F_TARGET = N * F_REF
TRANSISTOR_CYCLES = whole_number("LOOP_TRANSISTOR_CYCLES", 10, 10, SETTLE_CYCLES - 1)
TRIM = 20
BANDS = 64
START_ERROR = 25e-12
STEP = 2e-11

# settled ring reads
# The presets read each level from the taps' mean period over short windows after fire, from the first two
# successive windows that agree within READ_TOLERANCE. A band choice and a start for the open runs' secant need
# about 0.1%; the open runs then correct vtune to within SETTLED_TOLERANCE. The first revolutions after fire run up
# to 0.4% slow at ss_hot, so the reads start FIRE_LEAD after fire.
SETTLED_TOLERANCE = 50e-6
READ_TOLERANCE = 1e-3
T_REF = 1 / F_REF
READ_WINDOW = 5e-9
READ_WINDOWS = 3
FIRE_LEAD = 4e-9
PRESET_SPAN = blocks.V_RANGE
# The band search reads each band at both ends and the middle of the span, so that a quadratic places the target
# within the levels read; the straight line between the ends alone put it 77 to 91 mV low.
BAND_LEVELS = (PRESET_SPAN[0], sum(PRESET_SPAN) / 2, PRESET_SPAN[1])
LOCAL_STEP = 0.05
LOAD_STEP = 0.02
SEARCH_ATTEMPTS = 4
CHECK_ATTEMPTS = 3
# The ring reads take the whole-IP runs' 20 ps step: the step alone moves the ring period by about 0.1% (2078.83
# against 2081.15 ps at 10 and 20 ps, band 52 at ff_cold), which set the first open run 175 to 1,504 ppm from the
# preset's point. Window means then wander by the solver's 70 to 140 ppm, well within READ_TOLERANCE.
RING_STEP = 20e-12


# whole-IP open runs
# vtune follows the secant on the open runs' settled frequency until the ring lies within SETTLED_TOLERANCE of the
# target. Where no other run lies at least half of KV_PROBE away, one more run KV_PROBE below gives the ring model's
# gain.
OPEN_ATTEMPTS = 5
KV_PROBE = 0.005
GAIN_SPAN = 0.05
# The presets put the ring within a few hundred ppm of the target (+214 ppm at tt), so a first open run at the preset
# left the run that landed within 0.5 mV of it, and a third run KV_PROBE below had to give the gain. The first run
# starts FIRST_OFFSET below the preset, so that it and the run that lands give the gain together.
FIRST_OFFSET = 0.003
# The fire kicks vtune up by about 2.4 mV, which decays through the preset switch and the filter in about 12 ns, so
# at tt the open run's reference-cycle means still moved 190 to 310 ppm from 20-40 to 40-60 ns and 46 to 96 ppm from
# there to 60-80 ns. Each open run pauses after every reference cycle from the one that holds the loop's first
# sample on, and stops once two successive reference-cycle means agree, or after OPEN_CYCLES reference cycles (at
# 650 MHz at ff_cold five cycles ended with drifts of -232, +139 and -71 ppm).
OPEN_CYCLES = 9
OPEN_MARGIN = 1e-9 + 2 / F_TARGET

# settling run, checked every CHECK_CYCLES reference cycles once it holds the transistor run's samples
CHECK_CYCLES = 2
LOCK_CYCLES = 10
# Any first error from START_BELOW under START_ERROR to START_ABOVE over it is a phase error that the ten cycles
# correct from, at least 20 ps from the settled errors of -6 to -14 ps. A start nearer the settled error shrinks the
# step that the model agreement divides by (a 5.8 ps start doubled it at ss_hot), and a window of 10 ps each side
# took two more start runs at ss_hot.
START_BELOW = 10e-12
START_ABOVE = 20e-12
# The sampler loads sample_out, so its crossing moves about 0.6 as far as the fire time does.
FIRST_GAIN = 0.6
START_ATTEMPTS = 3
MODEL_START_ATTEMPTS = 5
# The loop closes a reference cycle later than the controller's clock switch needs, because the fire kicks vtune up
# by about 2.4 mV and the preset takes it out in about 12 ns: at 39 ns vtune still stood 0.31 mV (tt) and 0.16 mV
# (ss_hot) above the preset, 70 to 100 ppm of frequency, and it moved the baseline of the right-sign check.
CLOSE_TIME = 59e-9
MODEL_START_TOLERANCE = 1.5e-12
FIRST_COUNT = 8
DIVIDER_DELAY = 0.24e-9
DIVIDER_LEAD = 0.5e-9
MODEL_DIVIDER_DELAY = 0.08e-9
MODEL_NODES = ["v(tap0)", "v(sample_out)", "v(sample_clk)", "v(ref_clk)", "v(div_clk)", "v(div_out)", "v(vtune)"]
# 10-90% rise time of the model's tanh edge in units of its edge_time
TANH_RISE = 2 * np.arctanh(0.8)
SETTLE_TAPS = ("tap0", "tap6")
SETTLE_CONTROLS = ("fb", "fire", "preset", "fll_en", "dz_en", "sspd_en", "bias_en")
NODES = ["v(lo0)", "v(lo1)", "v(lo2)", "v(lo3)", "v(xpll.tap0)", "v(xpll.sample_out)", "v(xpll.sample_clk)", "v(ref_clk)", "v(div_clk)",
         "v(xpll.div_out)", "v(vtune)", "i(vdd)"]
# The open runs read the settled frequency from every tap, which averages the time step's noise on single edges
# (20 to 50 ppm between two reference-cycle means of tap 0 alone at 1.3 V in the ring runs at tt and ff_cold).
OPEN_TAPS = [f"v(xpll.tap{k})" for k in range(1, 12)]


def ring_reads(env, name, settings, trim=TRIM, load_step=None):
    """One ring run that restarts the ring under the idle hold for each (band, vtune level) setting and fires it.

    Each setting is read from the twelve taps' mean period over READ_WINDOWS windows of READ_WINDOW after
    FIRE_LEAD (measure.settled_period, within READ_TOLERANCE), with the ring's pulse count. With load_step, vtune
    then steps by that much while the ring runs at the last setting, and the charge that the step draws gives the
    ring's vtune load. Returns {setting: reading or None}, the load in farads or None, and the run's CPU seconds.
    """
    steps, windows, time = [], [], 0.0
    for code, level in settings:
        fire = time + tuning.HOLD + tuning.FIRE_AFTER
        steps.append({"hold": time, "release": time + tuning.HOLD, "fire": fire, "code": code, "trim": trim,
                      "vtune": [(time, level)]})
        windows.append(((code, level), fire + FIRE_LEAD))
        time = fire + FIRE_LEAD + READ_WINDOWS * READ_WINDOW + 2 / F_TARGET
    step_time = None
    if load_step is not None:
        step_time = time - 2 / F_TARGET
        steps[-1]["vtune"].append((step_time, settings[-1][1] + load_step))
        time = step_time + 4 / F_TARGET
    folder = env["dir"] / name
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = tuning.schedule_deck(steps, time, name, signals=tuning.TAPS + ["i(vtune)"])
    if text.count("\n.tran 20p ") != 1:
        raise measure.MeasureError("the tuning bench's ring deck no longer holds the one .tran 20p line to set")
    spice.run(text.replace("\n.tran 20p ", f"\n.tran {RING_STEP * 1e12:.0f}p "), folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    wave = measure.read_wrdata(folder / "taps.dat")
    vdd = env["vdd"]
    taps = [edges(wave, tap, vdd) for tap in tuning.TAPS]

    # settled period and pulse count at each setting
    found = {}
    for (code, level), start in windows:
        references = start + READ_WINDOW * np.arange(READ_WINDOWS + 1)
        try:
            reading = measure.settled_period(taps, references, READ_TOLERANCE)
            first = taps[0][taps[0] >= references[reading["cycles"][0]]]
            pulses = measure.rises_between(taps, first[0], first[1]) / len(taps)
        except measure.MeasureError as error:
            print(f"{name}: band {code} at {level:.4f} V gave no settled figure: {error}", flush=True)
            found[(code, level)] = None
            continue
        if pulses != 1:
            print(f"{name}: band {code} at {level:.4f} V ran {pulses:g} pulses", flush=True)
            found[(code, level)] = None
            continue
        found[(code, level)] = reading
        print(f"{name}: band {code} at {level:.4f} V: {1e-6 / reading['period']:.3f} MHz from windows "
              f"{reading['cycles'][0]} and {reading['cycles'][1]} of {READ_WINDOW * 1e9:.0f} ns after "
              f"{start * 1e9:.1f} ns, drift left {reading['drift'] * 1e6:+.1f} ppm", flush=True)

    # charge into the vtune line at the running step, over four ring periods around it
    load = None
    if load_step is not None:
        period = 1 / F_TARGET
        inside = (wave["time"] >= step_time - period) & (wave["time"] <= step_time + 3 * period)
        load = -float(np.trapezoid(wave["i(vtune)"][inside], wave["time"][inside])) / load_step
    return found, load, cpu


def ring_levels(env, name, code, levels, trim=TRIM, load_step=None):
    """ring_reads for one band at several vtune levels; returns {level: reading or None}, the load and the CPU."""
    found, load, cpu = ring_reads(env, name, [(code, level) for level in levels], trim, load_step)
    return {level: found[(code, level)] for level in levels}, load, cpu


def band_search(env, target):
    """The band whose vtune for the target lies nearest the middle of the span, from settled reads of each band at
    BAND_LEVELS. It starts at the corner's band guess and moves one band at a time towards the middle until two bands
    read lie on both sides of it, or a band no longer reaches the target. Returns the band, its vtune estimate
    within the levels read and the CPU seconds."""
    corner = env["name"]
    middle = BAND_LEVELS[1]
    code = int(np.clip(round(ring_runs.guess_code(1 / target, corner)), 0, BANDS - 1))
    estimates, tried, cpu = {}, [], 0.0
    for attempt in range(SEARCH_ATTEMPTS):
        tried.append(code)
        found, _, seconds = ring_levels(env, f"band{code:02d}", code, BAND_LEVELS)
        cpu += seconds
        if any(found[level] is None for level in BAND_LEVELS):
            print(f"band search: band {code} gave no settled figure at some level", flush=True)
            break
        hertz = [1 / found[level]["period"] for level in BAND_LEVELS]
        # higher codes run slower
        if target > max(hertz):
            step = -1
        elif target < min(hertz):
            step = 1
        else:
            estimates[code] = measure.bracketed_root(BAND_LEVELS, hertz, target)[0]
            print(f"band search: band {code} reaches {target / 1e6:.0f} MHz near {estimates[code]:.4f} V", flush=True)
            step = -1 if estimates[code] > middle else 1
        if estimates and min(estimates.values()) <= middle <= max(estimates.values()):
            break
        if estimates and code + step in estimates or not 0 <= code + step < BANDS:
            break
        if estimates and code not in estimates:
            # a band beyond the reach of the target after one that reached it
            break
        code += step
    if not estimates:
        raise measure.MeasureError(f"no band reaches {target / 1e6:.0f} MHz between {PRESET_SPAN[0]} and "
                                   f"{PRESET_SPAN[1]} V at {corner}: bands tried {tried}")
    code = min(estimates, key=lambda c: abs(estimates[c] - middle))
    print(f"band search: band {code} reaches {target / 1e6:.0f} MHz near {estimates[code]:.4f} V "
          f"(bands {tried} read in {cpu:.0f} s CPU)", flush=True)
    return code, estimates[code], cpu


def presets(env, target=F_TARGET):
    """Band and a first vtune for the target from settled ring runs: the band search over the blocks bench's vtune
    span, then three levels around the band's estimate, moved until they bracket the target. Returns the band,
    vtune, the local gain and the ring's vtune load in farads."""
    span = PRESET_SPAN
    code, vtune, cpu = band_search(env, target)

    # three settled levels that bracket the target, for the start vtune and the ring's vtune load
    half = LOCAL_STEP
    centre = float(np.clip(vtune, span[0] + half, span[1] - half))
    levels = [centre - half, centre, centre + half]
    load = None
    for attempt in range(CHECK_ATTEMPTS):
        found, step_load, seconds = ring_levels(env, f"preset_check{attempt}", code, levels,
                                                load_step=LOAD_STEP if load is None else None)
        cpu += seconds
        load = step_load if load is None else load
        if any(found[level] is None for level in levels):
            raise measure.MeasureError(f"band {code} near {levels[1]:.4f} V gave no settled figure at some level")
        hertz = [1 / found[level]["period"] for level in levels]
        if min(hertz) <= target <= max(hertz):
            break
        levels = measure.bracketing_levels(levels, hertz, target, *span)
        print(f"preset check: {target / 1e6:.0f} MHz lies outside {hertz[0] / 1e6:.3f} to {hertz[-1] / 1e6:.3f} MHz, "
              f"levels moved to {levels[0]:.4f} to {levels[-1]:.4f} V", flush=True)
    else:
        raise measure.MeasureError(f"band {code}: {CHECK_ATTEMPTS} preset checks did not bracket "
                                   f"{target / 1e6:.0f} MHz")
    vtune, slope = measure.bracketed_root(levels, hertz, target)
    if not 10e-15 < load < 2e-12:
        raise measure.MeasureError(f"the ring's vtune load from the running step, {load * 1e15:.1f} fF, lies outside "
                                   "10 fF to 2 pF")
    print(f"band {code} at {vtune:.5f} V from settled ring levels {levels[0]:.4f} to {levels[-1]:.4f} V, local gain "
          f"{slope / 1e6:.1f} MHz/V; the ring's vtune line and tune gates take {load * 1e15:.1f} fF at a "
          f"{LOAD_STEP * 1e3:.0f} mV step while it runs (presets in {cpu:.0f} s CPU)", flush=True)
    return code, vtune, slope, load


def control_params(vtune, times, closed):
    """Preset levels of the controller's outputs, open (preset held, sampler and helper off) or closed."""
    params = {
        "vtune_v": f"{vtune:.5f}",
        "preset_after": "{vdd}" if not closed else "0",
        "sspd_on": "{vdd}" if closed else "0",
        "fll_on": "{vdd}" if closed else "0",
    }
    params.update({key: f"{value:.6g}" for key, value in times.items()})
    return params


def run_deck(env, name, title, lines, params, nodes, data, settings=()):
    """Run one loop deck with its saved nodes; return the waveforms and the run's CPU seconds."""
    folder = env["dir"] / name
    text = spice.deck(
        title,
        "\n".join([
            *lines,
            ".save " + " ".join(nodes),
            ".control", *settings, "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} " + " ".join(nodes), "quit", ".endc",
        ]),
        params,
        kit_cells=True,
    )
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return measure.read_wrdata(folder / data), cpu


def top_deck(env, name, code, vtune, times, closed, stop, step, n=N, trim=TRIM, nodes=NODES, lines=(),
             controller=None):
    """The whole IP's deck lines, open (preset held, sampler and helper off) or closed, with the controller's library
    if given; returns the lines, parameters, saved nodes and control settings."""
    nodes, settings = list(nodes), ()
    if controller is None:
        controls = [controller_run.links(controller_run.CONTROLS), spice.code_sources("b", "band", code),
                    spice.code_sources("t", "trim", trim), spice.code_sources("n", "n", n, bits=4)]
    else:
        folder = env["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        stimulus = controller_run.stimulus(folder / "preroll.txt", code, trim, times, divide=n)
        controls = [controller_run.lines(controller, stimulus, {node: node for node in controller_run.FROM_LOOP},
                                         code, trim, n)]
        nodes += controller_run.saved()
        # XSPICE lowers trtol from 7 to 1 for the whole circuit once a code model is in it, so the run with the
        # controller keeps the default of the runs without it.
        settings = ("set xtrtol=7",)
    deck = [
        spice.body("loop.cir"),
        *controls,
        f".ic v(xpll.xfilter.n1)={vtune:.5f} v(vtune)={vtune:.5f}",
        *lines,
        ".options klu",
        f".tran {step:.3g} {stop:.4g}",
    ]
    return deck, control_params(vtune, times, closed), nodes, settings


def top_run(env, name, code, vtune, times, closed, stop, step, n=N, trim=TRIM, nodes=NODES, lines=(),
            controller=None):
    """The whole IP, open (preset held, sampler and helper off) or closed, with the controller's library if given."""
    deck, params, nodes, settings = top_deck(env, name, code, vtune, times, closed, stop, step, n, trim, nodes, lines,
                                             controller)
    return run_deck(env, name, f"Loop, {name}", deck, params, nodes, "loop.dat", settings)


def edges(wave, node, vdd, edge="rise"):
    return measure.crossing_times(wave["time"], wave[node], vdd / 2, edge)


def model_lines(env, osdi, law, vtune, stop):
    """The settling run's circuit: the ring and divider models, every other block on transistors."""
    return [
        ".control", f"pre_osdi {osdi['pulse_ring']}", ".endc",
        f".include {ROOT / 'model' / 'blocks.spice'}",
        f".model ring pulse_ring_va f_top={law['f']:.9g} band_step=0 kv_rel={law['slope'] / law['f']:.6g}"
        f" kv_curve={law['curve'] / law['f']:.6g} v_center={law['vtune']:.6f} f_nominal={F_TARGET:.6g}"
        f" edge_time={law['rise'] / TANH_RISE:.4g}",
        # The LO stage stands as its input load, since the settling run reads no LO phase, and the tap buffers
        # and that load keep only the paths from taps 0 (sampler) and 6 (divider), the taps that it drives. The
        # held devices of the other taps took 27% of a 440 ns settling run at ss_hot and moved its sampled errors
        # by at most 0.4 ps (failure note on the CPU budget).
        spice.cut_taps(spice.body("settle.cir") + spice.body("lo_load.cir"), env["netlist"], SETTLE_TAPS),
        controller_run.links(SETTLE_CONTROLS),
        spice.code_sources("b", "band", law["code"]),
        spice.code_sources("n", "n", N, bits=4),
        f".ic v(xfilter.n1)={vtune:.5f} v(vtune)={vtune:.5f}",
        # KLU took 14% off a 300 ns settling run at tt and moved its sampled errors by at most 0.3 ps.
        ".options method=trap klu",
        f".tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
    ]


def model_params(law, vtune, times, closed):
    return {**control_params(vtune, times, closed), "ring_vtune_load": f"{law['load']:.4g}"}


def model_run(env, osdi, name, law, vtune, times, closed, stop):
    """One run of the settling run's circuit to its stop time."""
    return run_deck(env, name, f"Loop model, {name}", model_lines(env, osdi, law, vtune, stop),
                    model_params(law, vtune, times, closed), MODEL_NODES, "settle.dat")


def chunked_run(env, name, title, lines, params, nodes, data, check_times, done):
    """Run one loop deck in interactive ngspice through pipes, pausing at each check time to read the waveforms.

    The run stops at the first check time at which done(waveforms) holds, or at the deck's stop time. A pause that
    does not come, a check time that the data does not reach, or an error in the log fails. Returns the last
    waveforms read, the time at which the run stopped and the run's CPU seconds.
    """
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    # 15 digits: steps at a breakpoint print apart
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=15\n")
    text = spice.deck(title, "\n".join([*lines, ".save " + " ".join(nodes)]), params, kit_cells=True)
    (folder / "run.sp").write_text(text)
    log = []
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(commands, marker):
        process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        process.stdin.flush()
        for line in process.stdout:
            log.append(line)
            if line.strip() == marker:
                break
        else:
            raise spice.SimulationError(f"ngspice in {folder} ended before {marker}:\n" + "".join(log[-10:]))
        errors = [line for line in log if re.search(r"\berror\b", line, re.I)]
        if errors:
            raise spice.SimulationError(f"ngspice in {folder} reported:\n" + "".join(errors[:5]))

    try:
        send(["set wr_singlescale", "set wr_vecnames"], "loop_ready")
        for index, when in enumerate(check_times):
            (folder / data).unlink(missing_ok=True)
            send(["delete all", f"stop when time > {when:.6e}", "resume" if index else "run",
                  f"wrdata {data} " + " ".join(nodes)], f"loop_check_{index}")
            wave = measure.read_wrdata(folder / data)
            reached = float(wave["time"][-1])
            if reached < when:
                raise spice.SimulationError(f"the chunked run in {folder} stopped at {reached * 1e9:.3f} ns, short "
                                            f"of its check at {when * 1e9:.3f} ns")
            if done(wave) or index == len(check_times) - 1:
                break
        process.stdin.write("quit\n")
        process.stdin.flush()
        log.append(process.stdout.read())
        process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        (folder / "run.log").write_text("".join(log))
    if process.returncode != 0:
        raise spice.SimulationError(f"ngspice in {folder} exited with {process.returncode}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return wave, reached, cpu


def cycle_frequency(tap_edges, start, stop):
    """Mean frequency over whole periods from the first tap edge at or after start to the first at or after stop."""
    first, last = np.searchsorted(tap_edges, [start, stop])
    if last >= len(tap_edges) or last <= first:
        raise measure.MeasureError(f"no whole ring period from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return (last - first) / (tap_edges[last] - tap_edges[first])


def first_error(wave, vdd, after, prefix=""):
    """Sampled error at the first sampling edge after a time; prefix names the instance that holds the sampler."""
    samples = edges(wave, f"v({prefix}sample_clk)", vdd)
    samples = samples[samples > after]
    if not samples.size:
        raise measure.MeasureError(f"no sampling edge after {after * 1e9:.2f} ns")
    return samples[0], measure.phase_errors(samples[:1], edges(wave, f"v({prefix}sample_out)", vdd))[0]


def settle(env, law, vtune, target_error, least_samples, target_first):
    """Settling run on the ring model from the transistor run's first sampled error and first-cycle frequency,
    stopped once its own lock decision holds with at least least_samples samples, or at SETTLE_CYCLES reference
    cycles."""
    vdd = env["vdd"]
    osdi = behavioural.compile_models(env["dir"] / "osdi")
    times = {"t_ref": 0.0, "t_fire": 5e-9, "t_close": CLOSE_TIME, "t_count": 80e-9}
    model_cpu = 0.0

    # open run for the edge timing
    wave, cpu = model_run(env, osdi, "model_open", law, vtune, times, closed=False, stop=CLOSE_TIME + 6e-9)
    model_cpu += cpu
    first, error = first_error(wave, vdd, times["t_close"])
    period = 1 / measure.mean_frequency(edges(wave, "v(sample_out)", vdd), start=times["t_fire"] + 8e-9)
    times["t_fire"] += (target_error - error) % period - (period if (target_error - error) % period > period / 2 else 0)

    # helper enable, so that the model divider's first edge follows the reference edge of that sample
    shift = times["t_fire"] - 5e-9
    divided = edges(wave, "v(div_out)", vdd) + shift
    clocks = edges(wave, "v(ref_clk)", vdd)
    reference = clocks[np.argmin(np.abs(clocks - first))]
    target = np.argmin(np.abs(divided + MODEL_DIVIDER_DELAY - reference - DIVIDER_LEAD))
    if target < N:
        raise measure.MeasureError("the model's open run has too few divider input edges before the first sample")
    times["t_count"] = (divided[target - N] + divided[target - N + 1]) / 2

    # fire time on the model's own first closed sample, by secant as in the transistor run
    tried = []
    for attempt in range(MODEL_START_ATTEMPTS):
        wave, cpu = model_run(env, osdi, f"model_start{attempt}", law, vtune, times, closed=True,
                              stop=first + 1 / F_REF + 3 / F_TARGET)
        model_cpu += cpu
        error = first_error(wave, vdd, times["t_close"])[1]
        samples = edges(wave, "v(sample_clk)", vdd)
        samples = samples[samples > times["t_close"]]
        mismatch = cycle_frequency(edges(wave, "v(tap0)", vdd), samples[0], samples[1]) / target_first - 1
        print(f"model first sample {error * 1e12:.2f} ps from the reference edge, first cycle "
              f"{mismatch * 1e6:+.1f} ppm from the transistors' at {law['f'] / 1e6:.4f} MHz", flush=True)
        tried.append((times["t_fire"], error, law["f"], mismatch))
        if abs(error - target_error) < MODEL_START_TOLERANCE:
            break
        gain = FIRST_GAIN
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            gain = float(np.clip((tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0]), 0.2, 2.0))
        times["t_fire"] += (target_error - error) / gain
    else:
        raise measure.MeasureError(f"the model's start runs did not reach {target_error * 1e12:.2f} ps within "
                                   f"{MODEL_START_TOLERANCE * 1e12:.1f} ps in {MODEL_START_ATTEMPTS} runs")
    print(f"model open and start runs: {model_cpu:.0f} s CPU", flush=True)

    # settling run, paused half a reference cycle after every CHECK_CYCLES-th sample
    def measured(wave):
        samples = edges(wave, "v(sample_clk)", vdd)
        samples = samples[samples > times["t_close"]]
        errors = measure.phase_errors(samples, edges(wave, "v(sample_out)", vdd))
        # The sampler loads sample_out while it tracks, so take the frequency from tap 0.
        decision = measure.lock_decision(edges(wave, "v(tap0)", vdd), samples, N, errors)
        return samples, errors, decision

    def locked(wave):
        samples, errors, decision = measured(wave)
        print(f"  settling run at {wave['time'][-1] * 1e9:.1f} ns: {samples.size} samples, spread "
              f"{decision['error_spread_ps']:.3f} ps, {decision['freq_error_ppm']:+.2f} ppm", flush=True)
        return samples.size >= least_samples and bool(decision["locked"])

    limit = first + (SETTLE_CYCLES + 0.5) / F_REF
    least = max(least_samples, 11)
    checks = [first + (k + 0.5) / F_REF for k in range(least - 1, SETTLE_CYCLES, CHECK_CYCLES)]
    checks.append(first + (SETTLE_CYCLES + 0.25) / F_REF)
    wave, reached, cpu = chunked_run(env, "model_settle", "Loop model, model_settle",
                                     model_lines(env, osdi, law, vtune, limit), model_params(law, vtune, times, True),
                                     MODEL_NODES, "settle.dat", checks, locked)
    samples, errors, decision = measured(wave)
    cycles = samples.size - 1
    taps = edges(wave, "v(tap0)", vdd)
    first_cycle = cycle_frequency(taps, samples[0], samples[1])
    ref = edges(wave, "v(ref_clk)", vdd)
    div = edges(wave, "v(div_clk)", vdd)
    offset = measure.phase_errors(ref[-10:], div) if len(div) > 10 else None
    np.savetxt(env["dir"] / "model_error.txt", np.column_stack([samples, errors]), header="time sampler_error")
    print(f"model settling run: stopped after {cycles} of at most {SETTLE_CYCLES} reference cycles "
          f"({(reached - first) * 1e6:.2f} us after the first sample) in {cpu:.0f} s CPU, "
          f"first error {errors[0] * 1e12:.2f} ps, last {errors[-1] * 1e12:.2f} ps, "
          f"spread {decision['error_spread_ps']:.3f} ps, {decision['freq_error_ppm']:.2f} ppm", flush=True)
    return {"errors": errors, "decision": decision, "offset": offset, "cpu": cpu, "model_cpu": model_cpu,
            "cpu_per_us": cpu / ((reached - first) * 1e6), "cycles": cycles, "first_cycle": first_cycle}


def gain_points(runs, vtune):
    """The open run at vtune and the one farthest from it within GAIN_SPAN, if that lies at least half of KV_PROBE
    away; None otherwise. Two points nearer than that leave the gain to the reading's noise of about 20 ppm."""
    here = min(runs, key=lambda run: abs(run["vtune"] - vtune))
    others = [run for run in runs if KV_PROBE / 2 <= abs(run["vtune"] - vtune) <= GAIN_SPAN]
    if not others:
        return None
    return here, max(others, key=lambda run: abs(run["vtune"] - vtune))


def open_checks(times):
    """Pause times of an open run: one after each reference cycle from the first that holds the loop's first sample
    after t_close, OPEN_MARGIN past its end, up to OPEN_CYCLES reference cycles."""
    first = int(np.ceil((times["t_close"] - times["t_ref"]) / T_REF))
    if first > OPEN_CYCLES:
        raise measure.MeasureError(f"the loop closes after the open runs' {OPEN_CYCLES} reference cycles")
    return [times["t_ref"] + k * T_REF + OPEN_MARGIN for k in range(first, OPEN_CYCLES + 1)]


def open_reading(wave, vdd, times, strict=False):
    """The open run's settled frequency from every tap over the reference cycles after fire (measure.settled_period
    within SETTLED_TOLERANCE); None where no two cycles agree yet, or the error itself with strict."""
    samples = edges(wave, "v(xpll.sample_clk)", vdd)
    try:
        return measure.settled_period([edges(wave, tap, vdd) for tap in ["v(xpll.tap0)", *OPEN_TAPS]],
                                      samples[samples > times["t_fire"]], SETTLED_TOLERANCE)
    except measure.MeasureError:
        if strict:
            raise
        return None


def open_pulses(wave, vdd, times, name):
    """Pulses in an open run for each revolution from tap 0 after fire, which must all be 1 for a figure."""
    taps = [edges(wave, tap, vdd) for tap in ["v(xpll.tap0)", *OPEN_TAPS]]
    counts = lo_timing.ring_pulses(taps, times["t_fire"], wave["time"][-1])
    if np.any(counts != 1):
        raise measure.MeasureError(f"{name}: the ring ran {counts.max()} pulses, so the run gives no figure")
    return int(counts.max())


def open_runs(env, code, vtune, slope_guess, times):
    """Whole-IP open runs (preset held, sampler and helper off), vtune by the secant on each run's settled
    frequency until the ring lies within SETTLED_TOLERANCE of the target. Returns every run as a dict and the one
    nearest the target within it."""
    vdd = env["vdd"]
    runs = []
    checks = open_checks(times)
    vtune -= FIRST_OFFSET
    for attempt in range(OPEN_ATTEMPTS):
        name = f"open{attempt}"
        deck, params, nodes, _ = top_deck(env, name, code, vtune, times, closed=False, stop=checks[-1] + 0.1e-9,
                                          step=STEP, nodes=NODES + OPEN_TAPS)
        wave, reached, cpu = chunked_run(env, name, f"Loop, {name}", deck, params, nodes, "loop.dat", checks,
                                         lambda wave: open_reading(wave, vdd, times) is not None)
        reading = open_reading(wave, vdd, times, strict=True)
        open_pulses(wave, vdd, times, name)
        hertz = 1 / reading["period"]
        offset = hertz / F_TARGET - 1
        runs.append({"vtune": vtune, "hertz": hertz, "offset": offset, "wave": wave, "reading": reading, "cpu": cpu})
        print(f"open run {attempt} at {vtune:.5f} V: {hertz / 1e6:.4f} MHz ({offset * 1e6:+.1f} ppm) from reference "
              f"cycles {reading['cycles'][0]} and {reading['cycles'][1]} after fire, drift left "
              f"{reading['drift'] * 1e6:+.1f} ppm, stopped at {reached * 1e9:.1f} ns, {cpu:.0f} s CPU", flush=True)
        near = [run for run in runs if abs(run["offset"]) <= SETTLED_TOLERANCE]
        if near:
            chosen = min(near, key=lambda run: abs(run["offset"]))
            if gain_points(runs, chosen["vtune"]):
                return runs, chosen
            vtune = chosen["vtune"] - KV_PROBE
        else:
            vtune = measure.secant_next([(run["vtune"], run["hertz"]) for run in runs], F_TARGET, slope_guess)
        if not PRESET_SPAN[0] <= vtune <= PRESET_SPAN[1]:
            raise measure.MeasureError(f"the open runs' secant leaves the vtune span at {vtune:.4f} V")
    raise measure.MeasureError(f"{OPEN_ATTEMPTS} whole-IP open runs did not bring the ring within "
                               f"{SETTLED_TOLERANCE * 1e6:.0f} ppm of {F_TARGET / 1e6:.0f} MHz: "
                               + ", ".join(f"{run['offset'] * 1e6:+.0f} ppm at {run['vtune']:.5f} V" for run in runs))


def main():
    env = spice.corner()
    vdd = env["vdd"]
    wall = time.time()
    print(f"loop bench at {env['name']}: N = {N}, {F_TARGET / 1e6:.0f} MHz, {TRANSISTOR_CYCLES} transistor cycles",
          flush=True)

    # presets from settled ring runs
    code, vtune, slope, load = presets(env)
    print(f"preset band {code}, vtune {vtune:.5f} V, gain {slope / 1e6:.1f} MHz/V", flush=True)

    # whole-IP open runs on the closed run's time step, since the step alone moves the ring period by about 0.1%
    times = {"t_ref": 0.0, "t_release": 0.5e-9, "t_fire": 5e-9, "t_close": CLOSE_TIME, "t_count": 80e-9}
    runs, chosen = open_runs(env, code, vtune, slope, times)
    vtune, f_open, wave = chosen["vtune"], chosen["hertz"], chosen["wave"]
    samples = edges(wave, "v(xpll.sample_clk)", vdd)
    ring = edges(wave, "v(xpll.sample_out)", vdd)

    # The ring model's frequency is the start vtune's open run, its gain the secant from there to an open run at least
    # 2.5 mV away, and its tap edge tap 0's.
    here, other = gain_points(runs, vtune)
    open_slope = (other["hertz"] - here["hertz"]) / (other["vtune"] - here["vtune"])
    open_cpu = sum(run["cpu"] for run in runs)
    law = {"f": f_open, "vtune": vtune, "slope": open_slope, "curve": 0.0, "load": load, "code": code,
           "rise": measure.rise_time(wave["time"], wave["v(xpll.tap0)"], 0.1 * vdd, 0.9 * vdd)}
    print(f"whole IP open loop runs at {f_open / 1e6:.4f} MHz at {vtune:.5f} V, gain {open_slope / 1e6:.1f} MHz/V "
          f"(Kv/f {open_slope / f_open:.3f} per volt), tap 0 rise {law['rise'] * 1e12:.1f} ps", flush=True)

    # fire so that tap 0 reaches the sampler 25 ps after the sampling edge at 40 ns
    # The sampler loads sample_out while it tracks, in the half reference cycle before each sampling edge, and
    # not while it holds, so a sample_out edge outside that half runs about 65 ps early. The shift is therefore
    # placed from tap 0 and the median delay from tap 0 to sample_out while the sampler tracks, and the tap edge's
    # time after fire is scaled to the corrected vtune's frequency.
    first = samples[samples > times["t_close"]][0]
    period = 1 / f_open
    taps_open = edges(wave, "v(xpll.tap0)", vdd)
    tracked = np.array([edge for edge in taps_open if np.any((samples > edge) & (samples - edge < 0.5 / F_REF))])
    delay = measure.median_delay(tracked, ring, times["t_fire"] + FIRST_COUNT / F_TARGET, period / 2)
    nearest = taps_open[np.argmin(np.abs(taps_open + delay - first))]
    after_fire = (nearest - times["t_fire"]) * f_open / F_TARGET
    shift = (first + START_ERROR - delay - times["t_fire"] - after_fire) % period
    times["t_fire"] += shift
    print(f"tap 0 to sample_out {delay * 1e12:.1f} ps in the open run", flush=True)

    # enable the helper so that its first divider edge follows the reference edge of that sample
    divided = edges(wave, "v(xpll.div_out)", vdd) + shift
    clocks = edges(wave, "v(ref_clk)", vdd)
    reference = clocks[np.argmin(np.abs(clocks - first))]
    target = np.argmin(np.abs(divided + DIVIDER_DELAY - reference - DIVIDER_LEAD))
    if target < FIRST_COUNT:
        raise measure.MeasureError("the open-loop run has too few divider input edges before the first sample")
    times["t_count"] = (divided[target - FIRST_COUNT] + divided[target - FIRST_COUNT + 1]) / 2
    offset = divided[target] + DIVIDER_DELAY - reference
    print(f"fire at {times['t_fire'] * 1e9:.3f} ns, helper on at {times['t_count'] * 1e9:.3f} ns, "
          f"divider edge expected {offset * 1e9:.2f} ns after the reference", flush=True)

    # the controller for the closed runs, with the preset codes built in
    controller = controller_run.build(env["dir"] / "cosim", code, TRIM, N)
    print(f"controller built for d_cosim with band {code}, trim {TRIM} and N = {N}", flush=True)

    # trim the fire time on the closed loop's own first sample, in short runs under the controller as in the closed run
    # The crossing at the sampler moves less than the ring does, because the sampler loads the edge,
    # so the fire time follows a secant rather than the raw difference.
    tried, start_cpu = [], 0.0
    for attempt in range(START_ATTEMPTS):
        wave, cpu = top_run(env, f"start{attempt}", code, vtune, times, closed=True, stop=first + 1e-9, step=STEP,
                            controller=controller)
        start_cpu += cpu
        error = first_error(wave, vdd, times["t_close"], prefix="xpll.")[1]
        print(f"first sample {error * 1e12:.1f} ps from the reference edge", flush=True)
        tried.append((times["t_fire"], error))
        if -START_BELOW <= error - START_ERROR <= START_ABOVE:
            break
        gain = FIRST_GAIN
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            gain = float(np.clip((tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0]), 0.2, 2.0))
        times["t_fire"] += (START_ERROR - error) / gain
    times["t_fire"] = min(tried, key=lambda pair: abs(pair[1] - START_ERROR))[0]

    # reference cycles on transistors, started in lock with the phase error, under the controller
    stop = first + (TRANSISTOR_CYCLES + 0.5) / F_REF
    wave, cpu = top_run(env, "closed", code, vtune, times, closed=True, stop=stop, step=STEP, controller=controller)
    held = controller_run.verdict(wave, vdd, max(times["t_close"], times["t_count"]) + controller_run.SETTLED,
                                  controller_run.expected(code, TRIM, N))
    moved = ", ".join(f"{name} at {when * 1e9:.2f} ns" for name, when in held["moved"])
    print(f"controller in the transistor run: {'held lock' if held['held'] else 'dropped lock'}, "
          f"{held['windows']} count windows ended" + (f", moved {moved}" if moved else ""), flush=True)
    samples = edges(wave, "v(xpll.sample_clk)", vdd)
    samples = samples[samples > times["t_close"]]
    ring = edges(wave, "v(xpll.sample_out)", vdd)
    errors = measure.phase_errors(samples, ring)
    if errors.size != TRANSISTOR_CYCLES + 1:
        raise measure.MeasureError(f"the transistor run gave {errors.size} samples, not {TRANSISTOR_CYCLES + 1}")
    taps = measure.phase_errors(samples, edges(wave, "v(xpll.tap0)", vdd))
    lo = edges(wave, "v(lo0)", vdd)
    counts = measure.cycle_counts(samples, ring)[1]
    spur, harmonic = measure.spur_dbc(lo, F_REF, cycles=TRANSISTOR_CYCLES)
    power = measure.average_power(wave["time"], -wave["i(vdd)"], vdd, samples[0], samples[-1])
    ref = edges(wave, "v(ref_clk)", vdd)
    div = edges(wave, "v(div_clk)", vdd)
    div_offset = measure.phase_errors(ref[-5:], div) if len(div) > 5 else None
    np.savetxt(env["dir"] / "phase_error.txt", np.column_stack([samples, errors, taps]), header="time sampler_error tap0_error")
    print(f"transistor run: {TRANSISTOR_CYCLES} reference cycles in {cpu:.0f} s CPU, errors "
          + ", ".join(f"{e * 1e12:.1f}" for e in errors) + " ps", flush=True)

    # The ring model keeps the open runs' gain, and starts at the transistor ring's first closed cycle taken back to
    # the start vtune along that gain. With the sampler and helper on, the ring runs 3 to 63 ppm faster than the open
    # runs at the same vtune (tt, ss_hot, ff_cold), 0.06 to 1.3 ps a reference cycle, which the model would otherwise
    # read as a step of its own.
    first_cycle = cycle_frequency(edges(wave, "v(xpll.tap0)", vdd), samples[0], samples[1])
    window = (wave["time"] >= samples[0]) & (wave["time"] <= samples[1])
    first_vtune = float(np.trapezoid(wave["v(vtune)"][window], wave["time"][window])
                        / (wave["time"][window][-1] - wave["time"][window][0]))
    first_at_start = first_cycle - open_slope * (first_vtune - vtune)
    law["f"] = first_at_start
    print(f"transistor first cycle {first_cycle / 1e6:.4f} MHz ({(first_cycle / F_TARGET - 1) * 1e6:+.1f} ppm) at a mean "
          f"vtune {(first_vtune - vtune) * 1e3:+.3f} mV from the start, {(first_at_start / f_open - 1) * 1e6:+.1f} ppm "
          f"from the open runs at the start vtune; ring model {law['f'] / 1e6:.4f} MHz at {vtune:.5f} V, Kv/f "
          f"{law['slope'] / law['f']:.3f} per volt, vtune load {law['load'] * 1e15:.1f} fF", flush=True)

    # settling run on the ring model from the same first error
    model = settle(env, law, vtune, errors[0], errors.size, first_cycle)
    print(f"ring model ran at {law['f'] / 1e6:.4f} MHz at {vtune:.5f} V ({(law['f'] / f_open - 1) * 1e6:+.1f} ppm from "
          "the open run)", flush=True)
    model_errors, decision, model_offset = model["errors"], model["decision"], model["offset"]
    # the settled error is the mean of the lock decision's window, where the settling run stopped
    settled = float(np.mean(model_errors[-LOCK_CYCLES:]))
    counts_right = bool(np.all(counts == N))
    control = float(np.mean(wave["v(vtune)"][wave["time"] >= samples[-2]])
                    - np.mean(wave["v(vtune)"][(wave["time"] >= times["t_close"] - 2e-9) & (wave["time"] < times["t_close"])]))
    right_sign = measure.corrects_toward(errors, settled, control)
    step_error = measure.step_error_pct(model_errors[:errors.size], errors, settled)
    for k in range(errors.size):
        print(f"  cycle {k}: transistors {errors[k] * 1e12:7.2f} ps, model {model_errors[k] * 1e12:7.2f} ps", flush=True)
    print(f"transistor cycle counts {counts.tolist()}, settled model error {settled * 1e12:.2f} ps, "
          f"vtune moved {control * 1e3:.3f} mV", flush=True)

    # lock: the model settles, the transistors count right and correct towards the settled error, and the
    # controller holds lock through the transistor cycles
    locked = decision["locked"] and counts_right and right_sign and held["held"]
    print(f"locked = {int(locked)}")
    print(f"controller_held_lock = {int(held['held'])}")
    print(f"controller_windows = {held['windows']}")
    print(f"model_locked = {decision['locked']}")
    print(f"counts_right = {int(counts_right)}")
    print(f"correction_right_sign = {int(right_sign)}")
    print(f"freq_error_ppm = {decision['freq_error_ppm']:.2f}")
    print(f"error_spread_ps = {decision['error_spread_ps']:.3f}")
    print(f"final_error_ps = {decision['final_error_ps']:.3f}")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"model_start_error_ps = {model_errors[0] * 1e12:.2f}")
    print(f"first_cycle_ppm = {(first_cycle / F_TARGET - 1) * 1e6:.1f}")
    print(f"model_first_cycle_ppm = {(model['first_cycle'] / first_cycle - 1) * 1e6:.1f}")
    print(f"open_offset_ppm = {chosen['offset'] * 1e6:.1f}")
    print(f"open_runs = {len(runs)}")
    print(f"open_drift_ppm = {chosen['reading']['drift'] * 1e6:.1f}")
    print(f"ring_kv_rel = {law['slope'] / law['f']:.4f}")
    print(f"ring_model_offset_ppm = {(law['f'] / f_open - 1) * 1e6:.1f}")
    print(f"ring_vtune_load_ff = {law['load'] * 1e15:.1f}")
    print(f"transistor_last_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"tap0_start_error_ps = {taps[0] * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"power_mw = {power * 1e3:.3f}")
    if div_offset is not None:
        print(f"divider_offset_ns = {float(np.max(np.abs(div_offset))) * 1e9:.3f}")
    if model_offset is not None:
        print(f"model_divider_offset_ns = {float(np.max(np.abs(model_offset))) * 1e9:.3f}")

    # the four LO gaps over the last five reference cycles, at the trim this run holds
    lo_rises = [edges(wave, f"v(lo{k})", vdd) for k in range(4)]
    lo_falls = [edges(wave, f"v(lo{k})", vdd, "fall") for k in range(4)]
    print(f"trim_code = {TRIM}")
    try:
        gaps = measure.lo_gaps(lo_rises, lo_falls, samples[-6], samples[-1])
        print(f"lo_gap_min_ps = {gaps.min() * 1e12:.2f}")
        print(f"lo_gap_max_ps = {gaps.max() * 1e12:.2f}")
    except measure.MeasureError as error:
        print(f"the LO gaps could not be measured, so none is printed: {error}", file=sys.stderr, flush=True)
    print(f"band_code = {code}")
    print(f"vtune_v = {float(np.mean(wave['v(vtune)'][-200:])):.4f}")
    transistor_us = (stop - times["t_ref"]) * 1e6
    print(f"transistor_time_us = {transistor_us:.3f}")
    print(f"settle_cycles = {model['cycles']}")
    print(f"settle_cycle_limit = {SETTLE_CYCLES}")
    print(f"transistor_cycles = {TRANSISTOR_CYCLES}")
    print(f"n = {N}")
    print(f"open_cpu_s = {open_cpu:.0f}")
    print(f"start_cpu_s = {start_cpu:.0f}")
    print(f"closed_cpu_s = {cpu:.0f}")
    print(f"model_cpu_s = {model['model_cpu']:.0f}")
    print(f"settle_cpu_s = {model['cpu']:.0f}")
    print(f"model_speedup = {cpu / transistor_us / model['cpu_per_us']:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    spice.run_bench(main, (behavioural.ModelError,))
