"""Handover from a held 0 V"""

import time

import numpy as np

import loop
import measure
import spice
import tuning

N = 8
F_TARGET = N * loop.F_REF
T_REF = 1 / loop.F_REF
# the controller's trim search at 400 MHz at tt (trim bench)
TRIM = 50
# From the rail the edge needs about 13 cycles to reach the sampling edge and then overshoots, so 18 cycles
# (400 ns) ended undecided at tt and ss_hot.
CYCLES = 60
# The helper's phase detector leaves the divided edge on the reference edge before the handover.
DIVIDER_LEAD = 0.0
RAIL = 0.1
HELD_DELAY = 2e-9
KEEP = 5
IGNORED_CYCLES = 4
OPEN_NODES = ["v(lo0)", "v(xpll.sample_out)", "v(xpll.sample_clk)", "v(ref_clk)", "v(xpll.div_out)"]
CHECK_NODES = ["v(xpll.sample_out)", "v(xpll.sample_clk)", "v(xpll.xsspd.held)"]
CLOSED_NODES = ["v(xpll.sample_out)", "v(xpll.sample_clk)", "v(xpll.xsspd.held)", "v(ref_clk)", "v(div_clk)",
                "v(pump_pulse)", "v(vtune)"]
# Both the hold capacitor and the transconductor's input start at ground, where the sampled low tap keeps them.
START_AT_RAIL = ".ic v(xpll.xsspd.hold)=0 v(xpll.xsspd.held)=0"


def held_at(wave, times):
    return np.interp(times, wave["time"], wave["v(xpll.xsspd.held)"])


def main():
    env = spice.corner()
    vdd = env["vdd"]
    wall = time.time()

    # One ring run at a time, so that two corners share two cores.
    tuning.WORKERS = 1

    # presets from short ring runs
    code, vtune, slope, _ = loop.presets(env, target=F_TARGET)
    print(f"preset band {code}, vtune {vtune:.4f} V, gain {slope / 1e6:.1f} MHz/V", flush=True)

    # open-loop run of the whole IP for the edge timing
    times = {"t_ref": 0.0, "t_release": 0.5e-9, "t_fire": 5e-9, "t_close": 39e-9, "t_count": 80e-9}
    settings = {"n": N, "trim": TRIM, "lines": [START_AT_RAIL]}
    wave, _ = loop.top_run(env, "open", code, vtune, times, closed=False, stop=45e-9, step=loop.STEP,
                           nodes=OPEN_NODES, **settings)
    f_open = measure.mean_frequency(loop.edges(wave, "v(lo0)", vdd), start=times["t_fire"] + 8e-9)
    vtune += (F_TARGET - f_open) / slope
    period = 1 / f_open
    print(f"whole IP open loop runs at {f_open / 1e6:.3f} MHz, vtune set to {vtune:.4f} V", flush=True)

    # Fire so that the sampling edge falls in the middle of tap 0's low time, the farthest point from both of its
    # edges; the rising edge then comes (period - high time) / 2 after the sample.
    samples = loop.edges(wave, "v(xpll.sample_clk)", vdd)
    first = samples[samples > times["t_close"]][0]
    rises = loop.edges(wave, "v(xpll.sample_out)", vdd)
    falls = loop.edges(wave, "v(xpll.sample_out)", vdd, "fall")
    high = measure.high_time(rises, falls, first - 3 * period)
    start_error = (period - high) / 2
    nearest = rises[np.argmin(np.abs(rises - first))]
    shift = (first + start_error - nearest) % period
    times["t_fire"] += shift
    print(f"tap 0 high for {high * 1e12:.0f} ps of {period * 1e12:.0f} ps, "
          f"so the ring edge is placed {start_error * 1e12:.0f} ps after the first sample", flush=True)

    # enable the divider so that its edge lands where the helper leaves it
    divided = loop.edges(wave, "v(xpll.div_out)", vdd) + shift
    clocks = loop.edges(wave, "v(ref_clk)", vdd)
    reference = clocks[np.argmin(np.abs(clocks - first))]
    target = int(np.argmin(np.abs(divided + loop.DIVIDER_DELAY - reference - DIVIDER_LEAD)))
    if target < loop.FIRST_COUNT:
        raise measure.MeasureError("the open-loop run has too few divider input edges before the first sample")
    times["t_count"] = (divided[target - loop.FIRST_COUNT] + divided[target - loop.FIRST_COUNT + 1]) / 2
    print(f"fire at {times['t_fire'] * 1e9:.3f} ns, helper on at {times['t_count'] * 1e9:.3f} ns, divider edge "
          f"expected {(divided[target] + loop.DIVIDER_DELAY - reference) * 1e9:.2f} ns after the reference", flush=True)

    # check the first sample on the closed loop's own start, and correct the fire time once if needed
    for attempt in range(2):
        wave, _ = loop.top_run(env, f"start{attempt}", code, vtune, times, closed=True, stop=first + HELD_DELAY,
                               step=loop.STEP, nodes=CHECK_NODES, **settings)
        sample = loop.edges(wave, "v(xpll.sample_clk)", vdd)[-1:]
        error = measure.phase_errors(sample, loop.edges(wave, "v(xpll.sample_out)", vdd))[0]
        held = float(wave["v(xpll.xsspd.held)"][-1])
        print(f"ring edge {error * 1e12:.0f} ps after the first sample, held node at {held:.3f} V", flush=True)
        if abs(error - start_error) < high / 4:
            break
        if attempt == 0:
            times["t_fire"] += start_error - error

    # closed loop from the handover
    stop = first + CYCLES * T_REF + 3e-9
    wave, cpu = loop.top_run(env, "closed", code, vtune, times, closed=True, stop=stop, step=loop.STEP,
                             nodes=CLOSED_NODES, **settings)
    samples = loop.edges(wave, "v(xpll.sample_clk)", vdd)
    samples = samples[samples > times["t_close"]]
    rises = loop.edges(wave, "v(xpll.sample_out)", vdd)
    errors, counts = measure.cycle_counts(samples, rises)
    held = held_at(wave, samples + HELD_DELAY)
    if abs(held[0]) > RAIL:
        raise measure.MeasureError(f"the held node starts at {held[0]:.3f} V, not at the rail, so the case was not run")

    # ramp of the sampled edge, from 10% to 90% of the supply
    before, after = measure.ramp_window(wave["time"], wave["v(xpll.sample_out)"], 0.1 * vdd, 0.9 * vdd,
                                        rises[(rises > samples[0] - period) & (rises < samples[-1] + period)])
    slipped = measure.slipped_cycles(counts, N)
    result = measure.captured(errors, counts, N, before, after, KEEP)

    # divider offset and helper pulses after the handover
    ref = loop.edges(wave, "v(ref_clk)", vdd)
    ref = ref[(ref > samples[0] - T_REF / 2) & (ref < samples[-1] + T_REF / 2)]
    offsets = measure.phase_errors(ref, loop.edges(wave, "v(div_clk)", vdd))
    pulses = loop.edges(wave, "v(pump_pulse)", vdd)
    late_pulses = int(np.count_nonzero(pulses > samples[IGNORED_CYCLES]))
    tune = np.interp(samples, wave["time"], wave["v(vtune)"])
    np.savetxt(env["dir"] / "handover.txt", np.column_stack([samples, errors, np.append(counts, N), held, tune]),
               header="time sampler_error ring_cycles_to_next held_v vtune_v")

    # error per cycle
    print(f"sampled ramp from 10% to 90%: {before * 1e12:.1f} ps up to the edge, {after * 1e12:.1f} ps after it")
    for k, sample in enumerate(samples):
        count = f"{counts[k]} ring cycles to the next sample" if k < counts.size else "last sample"
        offset = f", divider {offsets[k] * 1e9:+.3f} ns" if k < offsets.size else ""
        print(f"cycle {k:2d} at {sample * 1e9:6.1f} ns: sampled error {errors[k] * 1e12:+8.1f} ps, "
              f"held {held[k]:.3f} V, vtune {tune[k]:.4f} V, {count}{offset}", flush=True)

    print(f"slipped_cycles = {slipped}")
    print(f"captured = {result}")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"held_start_v = {held[0]:.3f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"worst_error_ps = {measure.worst_abs(errors) * 1e12:.1f}")
    print(f"ramp_before_ps = {before * 1e12:.1f}")
    print(f"ramp_after_ps = {after * 1e12:.1f}")
    print(f"divider_offset_ns = {measure.worst_abs(offsets) * 1e9:.3f}")
    print(f"helper_pulses = {late_pulses}")
    print(f"band_code = {code}")
    print(f"trim_code = {TRIM}")
    print(f"sim_time_ns = {stop * 1e9:.0f}")
    print(f"closed_cpu_s = {cpu:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    spice.run_bench(main)
