"""Loop bench: presets from short ring runs, then the closed transistor loop."""

import resource
import sys
import time

import numpy as np

import measure
import spice

F_REF = 50e6
N = 10
F_TARGET = N * F_REF
TRIM = 28
START_ERROR = 25e-12
T_REF = 2e-9
SIM_TIME = 1e-6
STEP = 2e-11
FIRST_COUNT = 8
DIVIDER_DELAY = 0.24e-9
DIVIDER_LEAD = 0.5e-9
NODES = ["v(lo0)", "v(xpll.tap0)", "v(xpll.sample_out)", "v(xpll.sample_clk)", "v(ref_clk)", "v(div_clk)",
         "v(xpll.div_out)", "v(vtune)", "i(vdd)"]


def ring_frequency(env, code, vtune, steps=50):
    """Free-running frequency of the ring with its buffers."""
    folder = env["dir"] / f"ring_{code:02d}_{vtune:.4f}"
    guess = 300e6 + 9e6 * (63 - code)
    stop = 3e-9 + 12 / (0.55 * guess)
    text = spice.deck(
        f"Preset search, band {code}, vtune {vtune:.4f}",
        "\n".join([
            spice.body("ring.cir"),
            spice.code_sources("b", "band", code),
            spice.code_sources("t", "trim", TRIM),
            ".save v(lo0)",
            f".tran {1 / guess / steps:.3g} {stop:.4g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata lo.dat v(lo0)", "quit", ".endc",
        ]),
        {"vtune_v": f"{vtune:.5f}", "t_release": "1n", "t_fire": "2n"},
    )
    spice.run(text, folder)
    wave = measure.read_wrdata(folder / "lo.dat")
    edges = measure.crossing_times(wave["time"], wave["v(lo0)"], env["vdd"] / 2, "rise")
    if len(edges) < 8:
        raise measure.MeasureError(f"band {code} at vtune {vtune:.3f} V gave {len(edges)} LO edges")
    return measure.mean_frequency(edges[3:])


def find_band(env):
    """Highest band code whose mid-range frequency is still above the target."""
    low, high = 0, 63
    while high - low > 1:
        code = (low + high) // 2
        f = ring_frequency(env, code, 0.9)
        print(f"band {code} at 0.9 V runs at {f / 1e6:.1f} MHz", flush=True)
        if f > F_TARGET:
            low = code
        else:
            high = code
    return high if ring_frequency(env, high, 0.9) > F_TARGET * 0.97 else low


def find_vtune(env, code):
    """Secant search on vtune for the target frequency."""
    points = [(v, ring_frequency(env, code, v, steps=200)) for v in (0.8, 1.0)]
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        v2 = float(np.clip(v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0), 0.4, 1.4))
        points.append((v2, ring_frequency(env, code, v2, steps=200)))
        print(f"vtune {v2:.4f} V gives {points[-1][1] / 1e6:.3f} MHz", flush=True)
        if abs(points[-1][1] / F_TARGET - 1) < 2e-4:
            break
    (v0, f0), (v1, f1) = points[-2], points[-1]
    return points[-1][0], (f1 - f0) / (v1 - v0)


def top_run(env, name, code, vtune, times, closed, stop, step):
    """The whole IP, open (preset held, sampler and helper off) or closed."""
    folder = env["dir"] / name
    params = {
        "vtune_v": f"{vtune:.5f}",
        "preset_after": "{vdd}" if not closed else "0",
        "sspd_on": "{vdd}" if closed else "0",
        "fll_on": "{vdd}" if closed else "0",
    }
    params.update({key: f"{value:.6g}" for key, value in times.items()})
    text = spice.deck(
        f"Loop, {name}",
        "\n".join([
            spice.body("loop.cir"),
            spice.code_sources("b", "band", code),
            spice.code_sources("t", "trim", TRIM),
            spice.code_sources("n", "n", N, bits=4),
            f".ic v(xpll.xfilter.n1)={vtune:.5f} v(vtune)={vtune:.5f}",
            ".save " + " ".join(NODES),
            ".options klu",
            f".tran {step:.3g} {stop:.4g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata loop.dat " + " ".join(NODES), "quit", ".endc",
        ]),
        params,
        kit_cells=True,
    )
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return measure.read_wrdata(folder / "loop.dat"), cpu


def edges(wave, node, vdd, edge="rise"):
    return measure.crossing_times(wave["time"], wave[node], vdd / 2, edge)


def main():
    env = spice.corner()
    vdd = env["vdd"]
    wall = time.time()

    # presets from short ring runs
    code = find_band(env)
    vtune, slope = find_vtune(env, code)
    print(f"preset band {code}, vtune {vtune:.4f} V, gain {slope / 1e6:.1f} MHz/V", flush=True)

    # open-loop run of the whole IP for the edge timing, on the closed run's time step,
    # since the step alone moves the ring period by about 0.1%
    times = {"t_ref": 0.0, "t_release": 0.5e-9, "t_fire": 5e-9, "t_close": 39e-9, "t_count": 80e-9}
    wave, _ = top_run(env, "open", code, vtune, times, closed=False, stop=45e-9, step=STEP)
    samples = edges(wave, "v(xpll.sample_clk)", vdd)
    ring = edges(wave, "v(xpll.sample_out)", vdd)

    # The sampler loads sample_out while it tracks, so take the frequency from LO0.
    f_open = measure.mean_frequency(edges(wave, "v(lo0)", vdd), start=times["t_fire"] + 8e-9)
    vtune += (F_TARGET - f_open) / slope
    print(f"whole IP open loop runs at {f_open / 1e6:.3f} MHz, vtune set to {vtune:.4f} V", flush=True)

    # fire so that tap 0 reaches the sampler 25 ps after the sampling edge at 40 ns
    first = samples[samples > times["t_close"]][0]
    period = 1 / f_open
    nearest = ring[np.argmin(np.abs(ring - first))]
    shift = (first + START_ERROR - nearest) % period
    times["t_fire"] += shift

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

    # trim the fire time on the closed loop's own first sample
    # The crossing at the sampler moves less than the ring does, because the sampler loads the edge,
    # so the fire time follows a secant rather than the raw difference.
    tried = []
    for attempt in range(4):
        wave, _ = top_run(env, f"start{attempt}", code, vtune, times, closed=True, stop=first + 1e-9, step=STEP)
        error = measure.phase_errors(edges(wave, "v(xpll.sample_clk)", vdd)[-1:], edges(wave, "v(xpll.sample_out)", vdd))[0]
        print(f"first sample {error * 1e12:.1f} ps from the reference edge", flush=True)
        tried.append((times["t_fire"], error))
        if abs(error - START_ERROR) < 2e-12:
            break
        gain = 1.0
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            gain = float(np.clip((tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0]), 0.2, 2.0))
        times["t_fire"] += (START_ERROR - error) / gain
    times["t_fire"] = min(tried, key=lambda pair: abs(pair[1] - START_ERROR))[0]

    # closed loop
    wave, cpu = top_run(env, "closed", code, vtune, times, closed=True, stop=SIM_TIME, step=STEP)
    samples = edges(wave, "v(xpll.sample_clk)", vdd)
    samples = samples[samples > times["t_close"]]
    ring = edges(wave, "v(xpll.sample_out)", vdd)
    errors = measure.phase_errors(samples, ring)

    # tap 0 itself, which the sampler does not load, for comparison
    taps = measure.phase_errors(samples, edges(wave, "v(xpll.tap0)", vdd))
    lo = edges(wave, "v(lo0)", vdd)
    decision = measure.lock_decision(lo, samples, N, errors)
    spur, harmonic = measure.spur_dbc(lo, F_REF, cycles=10)
    start, stop = samples[-11], samples[-1]
    power = measure.average_power(wave["time"], -wave["i(vdd)"], vdd, start, stop)
    ref = edges(wave, "v(ref_clk)", vdd)
    div = edges(wave, "v(div_clk)", vdd)
    div_offset = measure.phase_errors(ref[-10:], div) if len(div) > 10 else None
    np.savetxt(env["dir"] / "phase_error.txt", np.column_stack([samples, errors, taps]), header="time sampler_error tap0_error")

    print(f"first sampled error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps", flush=True)
    print(f"locked = {decision['locked']}")
    print(f"freq_error_ppm = {decision['freq_error_ppm']:.2f}")
    print(f"error_spread_ps = {decision['error_spread_ps']:.3f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"tap0_spread_ps = {float(np.ptp(taps[-10:])) * 1e12:.3f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"power_mw = {power * 1e3:.3f}")
    if div_offset is not None:
        print(f"divider_offset_ns = {float(np.max(np.abs(div_offset))) * 1e9:.3f}")
    print(f"band_code = {code}")
    print(f"vtune_v = {float(np.mean(wave['v(vtune)'][-200:])):.4f}")
    print(f"sim_time_us = {SIM_TIME * 1e6:.2f}")
    print(f"closed_cpu_s = {cpu:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")
    spice.record_cpu()


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
