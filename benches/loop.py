"""Loop bench: presets from short ring runs, the settling run on the ring model, then ten cycles on transistors."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

import controller_run
import measure
import ring_runs
import spice
import tuning

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import behavioural  # noqa: E402

F_REF = 50e6
N = 10
F_TARGET = N * F_REF
TRIM = 20
BANDS = 64
PRESET_VTUNES = (0.7, 0.9, 1.1)
LOCAL_STEP = 0.025
START_ERROR = 25e-12
T_REF = 2e-9
TRANSISTOR_CYCLES = 10
SETTLE_CYCLES = 60
STEP = 2e-11
# Any first error from START_BELOW under START_ERROR to START_ABOVE over it is a phase error that the ten cycles
# correct from, at least 20 ps from the settled errors of -6 to -14 ps. A start nearer the settled error shrinks the
# step that the model agreement divides by (a 5.8 ps start doubled it at ss_hot), and a window of 10 ps each side
# took two more start runs at ss_hot.
START_BELOW = 10e-12
START_ABOVE = 20e-12
# The sampler loads sample_out, so its crossing moves about 0.6 as far as the fire time does.
FIRST_GAIN = 0.6
OPEN_TIME = 62e-9
START_ATTEMPTS = 3
MODEL_START_ATTEMPTS = 5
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


def presets(env, target=F_TARGET, trim=TRIM):
    """Band and vtune for the target from stepped ring runs of five bands near the corner's band guess."""
    corner = env["name"]

    def predicted(code):
        return ring_runs.guess_period(code, corner)

    guess = int(np.clip(round(ring_runs.guess_code(1 / target, corner)), 2, BANDS - 3))
    fits, seen = {}, {}
    for attempt in range(3):
        codes = [code for code in range(guess - 2, guess + 3) if code not in seen]
        settings = [(code, trim, list(PRESET_VTUNES)) for code in codes]
        found = tuning.run_groups(env, f"preset{attempt}_", settings,
                                  [[1.25 * predicted(c), 1.1 * predicted(c), predicted(c)] for c in codes])
        for code in codes:
            points = [(v, found.get((code, trim, v))) for v in PRESET_VTUNES]
            if any(value is None or value[1] != 1 for _, value in points):
                print(f"band {code} gave no clean cycle at some vtune level", flush=True)
                continue
            volts = np.array([v for v, _ in points])
            hertz = np.array([1 / value[0] for _, value in points])
            seen[code] = hertz
            print(f"band {code}: " + ", ".join(f"{f / 1e6:.2f}" for f in hertz) + " MHz at "
                  + ", ".join(f"{v:.1f}" for v in volts) + " V", flush=True)
            if hertz[0] <= target <= hertz[-1]:
                fits[code] = np.polyfit(volts, hertz, 2)
        if fits or len(seen) < 2:
            break
        known = sorted(seen)
        middle = np.array([seen[code][1] for code in known])
        guess = int(np.clip(round(np.interp(-target, -middle, known, left=known[0] - 3, right=known[-1] + 3)),
                            2, BANDS - 3))
        print(f"no band brackets the target yet, trying near band {guess}", flush=True)
    if not fits:
        raise measure.MeasureError(f"no band reaches {target / 1e6:.0f} MHz between "
                                   f"{PRESET_VTUNES[0]} and {PRESET_VTUNES[-1]} V")

    # the band whose vtune lands nearest the middle of the range
    def vtune_of(fit):
        roots = np.roots(fit - np.array([0, 0, target]))
        roots = [r.real for r in roots if abs(r.imag) < 1e-9 and PRESET_VTUNES[0] - 0.05 <= r.real <= PRESET_VTUNES[-1] + 0.05]
        return min(roots, key=lambda r: abs(r - 0.9))

    code = min(fits, key=lambda c: abs(vtune_of(fits[c]) - 0.9))
    vtune = float(vtune_of(fits[code]))
    slope = float(np.polyval(np.polyder(fits[code]), vtune))

    # the chosen point and one step either side, for the secant step and the ring model's local law
    levels = [vtune - LOCAL_STEP, vtune, vtune + LOCAL_STEP]
    check = tuning.run_settings(env, "preset_check", [(code, trim, levels)], [[1.2 / target] * 3])
    values = [check.get((code, trim, level)) for level in levels]
    if any(value is None or value[1] != 1 for value in values):
        raise measure.MeasureError(f"band {code} near {vtune:.4f} V gave no clean cycle at some level")
    local = np.polyfit(levels, [1 / value[0] for value in values], 2)
    slope = float(np.polyval(np.polyder(local), vtune))
    vtune += (target - 1 / values[1][0]) / slope
    print(f"band {code} at {vtune:.4f} V, local gain {slope / 1e6:.1f} MHz/V", flush=True)
    return code, vtune, slope, local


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


def top_run(env, name, code, vtune, times, closed, stop, step, n=N, trim=TRIM, nodes=NODES, lines=(),
            controller=None):
    """The whole IP, open (preset held, sampler and helper off) or closed, with the controller's library if given."""
    nodes, settings = list(nodes), ()
    if controller is None:
        controls = [controller_run.links(controller_run.CONTROLS), spice.code_sources("b", "band", code),
                    spice.code_sources("t", "trim", trim), spice.code_sources("n", "n", n, bits=4)]
    else:
        folder = env["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        stimulus = controller_run.stimulus(folder / "preroll.txt", code, trim, times)
        controls = [controller_run.lines(controller, stimulus, {node: node for node in controller_run.FROM_LOOP},
                                         code, trim, n)]
        nodes += controller_run.saved()
        # XSPICE lowers trtol from 7 to 1 for the whole circuit once a code model is in it, so the run with the
        # controller keeps the default of the runs without it.
        settings = ("set xtrtol=7",)
    return run_deck(env, name, f"Loop, {name}", [
        spice.body("loop.cir"),
        *controls,
        f".ic v(xpll.xfilter.n1)={vtune:.5f} v(vtune)={vtune:.5f}",
        *lines,
        ".options klu",
        f".tran {step:.3g} {stop:.4g}",
    ], control_params(vtune, times, closed), nodes, "loop.dat", settings)


def edges(wave, node, vdd, edge="rise"):
    return measure.crossing_times(wave["time"], wave[node], vdd / 2, edge)


def model_run(env, osdi, name, law, vtune, times, closed, stop):
    """The settling run's circuit: the ring and divider models, every other block on transistors."""
    return run_deck(env, name, f"Loop model, {name}", [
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
        spice.code_sources("n", "n", N, bits=4),
        f".ic v(xfilter.n1)={vtune:.5f} v(vtune)={vtune:.5f}",
        # KLU took 14% off a 300 ns settling run at tt and moved its sampled errors by at most 0.3 ps.
        ".options method=trap klu",
        f".tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
    ], control_params(vtune, times, closed), MODEL_NODES, "settle.dat")


def first_error(wave, vdd, after, prefix=""):
    """Sampled error at the first sampling edge after a time; prefix names the instance that holds the sampler."""
    samples = edges(wave, f"v({prefix}sample_clk)", vdd)
    samples = samples[samples > after]
    if not samples.size:
        raise measure.MeasureError(f"no sampling edge after {after * 1e9:.2f} ns")
    return samples[0], measure.phase_errors(samples[:1], edges(wave, f"v({prefix}sample_out)", vdd))[0]


def settle(env, law, vtune, target_error):
    """Settling run on the ring model from the transistor run's first sampled error."""
    vdd = env["vdd"]
    osdi = behavioural.compile_models(env["dir"] / "osdi")
    times = {"t_ref": 0.0, "t_fire": 5e-9, "t_close": 39e-9, "t_count": 80e-9}

    # open run for the edge timing
    wave, _ = model_run(env, osdi, "model_open", law, vtune, times, closed=False, stop=45e-9)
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
        wave, _ = model_run(env, osdi, f"model_start{attempt}", law, vtune, times, closed=True, stop=first + 1e-9)
        error = first_error(wave, vdd, times["t_close"])[1]
        print(f"model first sample {error * 1e12:.2f} ps from the reference edge", flush=True)
        tried.append((times["t_fire"], error))
        if abs(error - target_error) < MODEL_START_TOLERANCE:
            break
        gain = FIRST_GAIN
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            gain = float(np.clip((tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0]), 0.2, 2.0))
        times["t_fire"] += (target_error - error) / gain
    times["t_fire"] = min(tried, key=lambda pair: abs(pair[1] - target_error))[0]

    # settling run
    stop = first + (SETTLE_CYCLES + 0.5) / F_REF
    wave, cpu = model_run(env, osdi, "model_settle", law, vtune, times, closed=True, stop=stop)
    samples = edges(wave, "v(sample_clk)", vdd)
    samples = samples[samples > times["t_close"]]
    ring = edges(wave, "v(sample_out)", vdd)
    errors = measure.phase_errors(samples, ring)

    # The sampler loads sample_out while it tracks, so take the frequency from tap 0.
    decision = measure.lock_decision(edges(wave, "v(tap0)", vdd), samples, N, errors)
    ref = edges(wave, "v(ref_clk)", vdd)
    div = edges(wave, "v(div_clk)", vdd)
    offset = measure.phase_errors(ref[-10:], div) if len(div) > 10 else None
    np.savetxt(env["dir"] / "model_error.txt", np.column_stack([samples, errors]), header="time sampler_error")
    print(f"model settling run: {(stop - first) * 1e6:.2f} us after the first sample in {cpu:.0f} s CPU, "
          f"first error {errors[0] * 1e12:.2f} ps, last {errors[-1] * 1e12:.2f} ps, "
          f"spread {decision['error_spread_ps']:.3f} ps, {decision['freq_error_ppm']:.2f} ppm", flush=True)
    return errors, decision, offset, cpu / ((stop - first) * 1e6)


def main():
    env = spice.corner()
    vdd = env["vdd"]
    wall = time.time()

    # presets from short ring runs
    code, vtune, slope, fit = presets(env)
    print(f"preset band {code}, vtune {vtune:.4f} V, gain {slope / 1e6:.1f} MHz/V", flush=True)

    # open-loop run of the whole IP for the edge timing, on the closed run's time step,
    # since the step alone moves the ring period by about 0.1%
    times = {"t_ref": 0.0, "t_release": 0.5e-9, "t_fire": 5e-9, "t_close": 39e-9, "t_count": 80e-9}
    wave, _ = top_run(env, "open", code, vtune, times, closed=False, stop=OPEN_TIME, step=STEP)
    samples = edges(wave, "v(xpll.sample_clk)", vdd)
    ring = edges(wave, "v(xpll.sample_out)", vdd)

    # The sampler loads sample_out while it tracks, so take the frequency from LO0, over the last whole
    # reference cycle with its one sampler kick, since the ring still slows by a few hundred ppm over the
    # first 30 ns after fire. The ring model's law is the local curve through that frequency at this vtune,
    # and its tap edge is tap 0's.
    f_open = measure.mean_frequency(edges(wave, "v(lo0)", vdd), start=samples[-2], stop=samples[-1])
    law = {"f": f_open, "vtune": vtune, "slope": float(np.polyval(np.polyder(fit), vtune)), "curve": float(fit[0]),
           "rise": measure.rise_time(wave["time"], wave["v(xpll.tap0)"], 0.1 * vdd, 0.9 * vdd)}
    print(f"ring model: {f_open / 1e6:.3f} MHz at {vtune:.4f} V, Kv/f {law['slope'] / f_open:.3f} per volt, "
          f"tap 0 rise {law['rise'] * 1e12:.1f} ps", flush=True)
    vtune += (F_TARGET - f_open) / slope
    print(f"whole IP open loop runs at {f_open / 1e6:.3f} MHz, vtune set to {vtune:.4f} V", flush=True)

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
    tried = []
    for attempt in range(START_ATTEMPTS):
        wave, _ = top_run(env, f"start{attempt}", code, vtune, times, closed=True, stop=first + 1e-9, step=STEP,
                          controller=controller)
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

    # ten reference cycles on transistors, started in lock with the phase error, under the controller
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

    # settling run on the ring model from the same first error
    model_errors, decision, model_offset, model_cpu_per_us = settle(env, law, vtune, errors[0])
    settled = float(np.mean(model_errors[-TRANSISTOR_CYCLES:]))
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
    print(f"settle_cycles = {SETTLE_CYCLES}")
    print(f"closed_cpu_s = {cpu:.0f}")
    print(f"model_speedup = {cpu / transistor_us / model_cpu_per_us:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    spice.run_bench(main, (behavioural.ModelError,))
