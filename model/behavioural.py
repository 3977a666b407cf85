"""Behavioural loop runs on the fitted Verilog-A blocks"""

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
import loop_linear  # noqa: E402

SOURCES = ("pulse_ring", "loop_filter")
CHECK_STEPS = (40e-12, 10e-12)
CHECK_VTUNE_STEP = 0.05
LOOP_STEP = 10e-12
LOOP_TIME = 2.0e-6
STEP_CYCLE = 10
REFERENCE_STEP = 20e-12
FIRE_LAG = 35e-12


# Sampler with the hold capacitor's charge sharing: the held node takes hold_share of each new sample over
# t_share_ns after the sampling edge, the transconductor sees window_share of that step, and its window opens
# once the share is done.
SAMPLER = """
.subckt sspd_share_bhv sample_out sample_clk en ibias icp vdd vss
.param gm=4.8u tau_ns=0.5 hold_share=1 window_share=1 t_share_ns=0.2 c_node=1n t_track=1p
.param rate_held={-ln(max(1 - hold_share, 1e-9)) / (t_share_ns * 1e-9)}
.param rate_seen={-ln(max(1 - window_share, 1e-9)) / (t_share_ns * 1e-9)}

* bias line load, a diode-connected device at about 0.6 V
Rbias ibias vss 60k

* clock level, over a few picoseconds of the clock edge
Bclock clock_high vss V = smooth_step(v(sample_clk,vss) - v(vdd,vss)/2, 0.05)

* time since the sampling edge, one volt per nanosecond
Cage age vss 1p
Bage vss age I = 1m*v(clock_high,vss) - 10m*(1 - v(clock_high,vss))*v(age,vss)
Rage_leak age vss 1e9

* hold capacitor, tracks while the clock is low
Chold hold vss {c_node}
Btrack vss hold I = c_node/t_track * (1 - v(clock_high,vss)) * (v(sample_out,vss) - v(hold,vss))
Rhold_leak hold vss 1e9

* share interval after the sampling edge
Bsharing sharing vss V = v(clock_high,vss) * smooth_step(t_share_ns - v(age,vss), 0.005)

* held node, keeps its charge from one cycle to the next
Cheld held vss {c_node}
Bheld vss held I = c_node * rate_held * v(sharing,vss) * (v(hold,vss) - v(held,vss))
Rheld_leak held vss 1e9

* what the window sees, the held node's old value moved by window_share
Cseen seen vss {c_node}
Bseen vss seen I = c_node/t_track * (1 - v(clock_high,vss)) * (v(held,vss) - v(seen,vss))
+ + c_node * rate_seen * v(sharing,vss) * (v(hold,vss) - v(seen,vss))
Rseen_leak seen vss 1e9

* pulsed transconductor
Bicp vss icp I = gm * (v(vdd,vss)/2 - v(seen,vss)) * is_high(v(en,vss), v(vdd,vss))
+ * v(clock_high,vss) * smooth_step(v(age,vss) - t_share_ns, 0.005)
+ * smooth_step(t_share_ns + tau_ns - v(age,vss), 0.005)
.ends
"""


# The held node keeps its charge, so the runs start it at the transconductor's zero.
SAMPLER_START = "v(xsspd.held)={half:.6g} v(xsspd.seen)={half:.6g}"


class ModelError(RuntimeError):
    pass


def sampler_line(sampled, nodes):
    """Instance line of the sampler with the fitted Gm, window and shares."""
    return (f"Xsspd {nodes} sspd_share_bhv gm={sampled['gm']:.6g} tau_ns={sampled['tau'] * 1e9:.6g} "
            f"hold_share={sampled['hold_share']:.6g} window_share={sampled['window_share']:.6g}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_models(folder):
    """Compile the Verilog-A blocks with OpenVAF into folder; return their OSDI paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in SOURCES:
        target = folder / f"{name}.osdi"
        result = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise ModelError(f"openvaf failed on {name}.va:\n{result.stdout[-600:]}{result.stderr[-600:]}")
        paths[name] = target
    return paths


def run(text, folder, name):
    """One model run; its CPU seconds."""
    before = cpu_seconds()
    spice.run(text, folder, name)
    return cpu_seconds() - before


def oscillator_check(env, osdi, f_target, kv_rel, slope):
    """Frequency and phase of the oscillator against its own law, at two time steps."""
    vdd = env["vdd"]
    t_fire, t_step, stop = 2e-9, 30e-9, 60e-9
    f_after = f_target * (1 + kv_rel * CHECK_VTUNE_STEP)
    results = []
    for step in CHECK_STEPS:
        folder = env["dir"] / f"model_oscillator_{step * 1e12:.0f}ps"
        text = f"""* Oscillator check
.param vdd={vdd}
.control
pre_osdi {osdi['pulse_ring']}
.endc
.model ring pulse_ring_va f_top={f_target:.6g} band_step=0 kv_rel={kv_rel:.6g} v_center=0.9 f_nominal={f_target:.6g} edge_slope={slope:.6g}
Vdd vdd 0 {vdd}
Vtune vtune 0 pwl(0 0.9 {t_step:.6g} 0.9 {t_step + 0.1e-9:.6g} {0.9 + CHECK_VTUNE_STEP})
Vfire fire 0 pwl(0 0 {t_fire:.6g} 0 {t_fire + 50e-12:.6g} {vdd})
Nring vtune fire 0 0 0 0 0 0 0 tap0 tap3 tap6 tap9 sample_out vdd 0 ring
.options method=trap
.tran {step:.3g} {stop:.6g} 0 {step:.3g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata oscillator.dat v(sample_out) v(tap0)
quit
.endc
.end
"""
        run(text, folder, "oscillator")
        wave = measure.read_wrdata(folder / "oscillator.dat")
        edges = measure.crossing_times(wave["time"], wave["v(sample_out)"], vdd / 2, "rise")
        before = edges[(edges > t_fire + 5e-9) & (edges < t_step)]
        after = edges[edges > t_step + 5e-9]
        if before.size < 5 or after.size < 5:
            raise ModelError("the oscillator check run gave too few edges")

        # last edge predicted from the first edge after fire and the frequency law, the ramp at its mean
        first = before[0]
        cycles = f_target * (t_step - first) + 0.5 * (f_target + f_after) * 0.1e-9
        remaining = round(cycles + f_after * (after[-1] - t_step - 0.1e-9)) - cycles
        predicted = t_step + 0.1e-9 + remaining / f_after
        results.append({
            "before_ppm": (measure.mean_frequency(before) / f_target - 1) * 1e6,
            "after_ppm": (measure.mean_frequency(after) / f_after - 1) * 1e6,
            "phase_ps": (after[-1] - predicted) * 1e12,
            "last": after[-1],
        })
    worst = max(max(abs(r["before_ppm"]), abs(r["after_ppm"])) for r in results)
    phase = max(abs(r["phase_ps"]) for r in results)
    print(f"oscillator check: frequency within {worst:.1f} ppm of its law at {CHECK_STEPS[0] * 1e12:.0f} and "
          f"{CHECK_STEPS[1] * 1e12:.0f} ps steps, last edge {phase:.2f} ps from the predicted phase", flush=True)
    return worst, phase


def linear_response(params, times, initial, step, step_time, dt=0.25e-9):
    """Ring excess time of the linear loop after a reference step, at the given times."""
    p = loop_linear.check(params)
    gain = p["slope_v_per_s"] * p["gm_s"] * p["tau_s"] * p["f_ref_hz"]
    delay = p["delay_s"]
    share, window = p["hold_share"], p["window_share"]
    cycle = 1 / p["f_ref_hz"] / dt
    r, c1, c2, kv = p["r_ohm"], p["c1_f"], p["c2_f"], p["kv_rel_per_v"]
    count = int(math.ceil(times[-1] / dt)) + 2
    grid = np.arange(count) * dt
    reference = np.where(grid >= step_time, step, 0.0)
    error = np.zeros(count)
    state = np.array([0.0, 0.0, initial])

    def derivative(state, delayed_error):
        v, v1, x = state
        current = gain * delayed_error
        return np.array([(current - (v - v1) / r) / c2, (v - v1) / r / c1, -kv * v])

    def earlier(values, back, n):
        return 0.0 if back < 0 else float(np.interp(back, np.arange(n + 1), values[:n + 1]))

    # RK4 with the delayed error held over each step
    # The charge sharing of the hold acts on the delayed error as a recursion one reference cycle deep.
    lag = delay / dt
    filtered = np.zeros(count)
    for n in range(count - 1):
        error[n] = state[2] - reference[n]
        filtered[n] = (window * earlier(error, n - lag, n) + (share - window) * earlier(error, n - lag - cycle, n)
                       + (1 - share) * earlier(filtered, n - cycle, n))
        delayed = filtered[n]
        k1 = derivative(state, delayed)
        k2 = derivative(state + dt / 2 * k1, delayed)
        k3 = derivative(state + dt / 2 * k2, delayed)
        k4 = derivative(state + dt * k3, delayed)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    error[-1] = state[2] - reference[-1]
    return np.interp(times, grid, error + reference)


def loop_step(env, osdi, gain, sampled, filtered, params, f_target, f_ref):
    """Behavioural loop: a reference step, the sampled error per cycle and the linear loop's answer."""
    vdd = env["vdd"]
    period = 1 / f_ref
    first = 50e-9
    cycles = int(LOOP_TIME / period)
    edges = [first + k * period + (REFERENCE_STEP if k >= STEP_CYCLE else 0.0) for k in range(cycles)]
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 25e-12:.12g} 0", f"{edge + 25e-12:.12g} {vdd}",
                   f"{edge + period / 2 - 25e-12:.12g} {vdd}", f"{edge + period / 2 + 25e-12:.12g} 0"]
    v_lock = gain["vtune"]
    n_cycles = 2 * round(f_target / f_ref)
    t_fire = first - n_cycles / f_target - FIRE_LAG
    stop = edges[-1] + period / 2
    blocks = ROOT / "model" / "blocks.spice"
    text = f"""* Behavioural loop step
.param vdd={vdd}
.control
pre_osdi {osdi['pulse_ring']}
pre_osdi {osdi['loop_filter']}
.endc
.include {blocks}
{SAMPLER}
.model ring pulse_ring_va f_top={f_target:.6g} band_step=0 kv_rel={gain['kv_rel']:.6g} v_center={v_lock:.6g}
+ f_nominal={f_target:.6g} edge_slope={sampled['slope']:.6g}
.model filter loop_filter_va r={filtered['r']:.6g} c1={filtered['c1']:.6g} c2={filtered['c2']:.6g}

* supply and controls
Vdd vdd 0 {vdd}
Vfire fire 0 pwl(0 0 {t_fire:.6g} 0 {t_fire + 50e-12:.6g} {vdd})
Ven en 0 {vdd}
Vpreset preset 0 0
Vlevel vpreset 0 {v_lock:.6g}

* sampling clock, 50 ps edges, one reference step at cycle {STEP_CYCLE}
Vclock sample_clk 0 pwl({' '.join(points)})

* ring, sampler and filter
Nring vtune fire 0 0 0 0 0 0 0 tap0 tap3 tap6 tap9 sample_out vdd 0 ring
{sampler_line(sampled, "sample_out sample_clk en bias icp vdd 0")}
Vsense icp vtune 0
Nfilter vtune preset vpreset vdd 0 filter

.ic v(vtune)={v_lock:.6g} {SAMPLER_START.format(half=vdd / 2)}
.options method=trap
.save v(sample_out) v(sample_clk) v(vtune)
.tran {LOOP_STEP:.3g} {stop:.6g} 0 {LOOP_STEP:.3g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(sample_out) v(sample_clk) v(vtune)
quit
.endc
.end
"""
    folder = env["dir"] / "model_loop"
    cpu = run(text, folder, "loop")
    wave = measure.read_wrdata(folder / "loop.dat")
    samples = measure.crossing_times(wave["time"], wave["v(sample_clk)"], vdd / 2, "rise")
    ring = measure.crossing_times(wave["time"], wave["v(sample_out)"], vdd / 2, "rise")
    errors = measure.phase_errors(samples, ring)

    # linear loop from the same start error, the reference edges as its time axis
    # linear loop: the step alone, and a unit start error alone
    # The reference steps half a cycle before the sample that first sees it, so that with the hold delay of
    # T_ref/2 the linear loop starts to answer at that sample, as the sampled loop does.
    times = samples - first
    step_time = times[STEP_CYCLE] - 0.5 * period
    reference = np.where(np.arange(samples.size) >= STEP_CYCLE, REFERENCE_STEP, 0.0)
    step_alone = linear_response(params, times, 0.0, REFERENCE_STEP, step_time) - reference
    unit = linear_response(params, times, 1e-12, 0.0, step_time) / 1e-12

    # The behavioural sampler locks at a small static offset of its own, fitted by least squares.
    rest = errors - step_alone - errors[0] * unit
    offset = float(np.sum((1 - unit) * rest) / np.sum((1 - unit) ** 2))
    linear = step_alone + (errors[0] - offset) * unit + offset
    after = slice(STEP_CYCLE, None)
    agreement = float(np.max(np.abs(errors[after] - linear[after]))) / REFERENCE_STEP
    print(f"model loop: {stop * 1e6:.2f} us in {cpu:.1f} s CPU, start error {errors[0] * 1e12:.2f} ps, "
          f"final error {errors[-1] * 1e12:.2f} ps, sampler offset {offset * 1e12:.2f} ps", flush=True)
    for k in range(STEP_CYCLE, errors.size, 10):
        print(f"  cycle {k}: model {errors[k] * 1e12:7.2f} ps, linear {linear[k] * 1e12:7.2f} ps", flush=True)
    return agreement, cpu / (stop * 1e6), offset


def check(env, gain, sampled, filtered, params, f_target, f_ref):
    """Model rows: oscillator law, step response against the linear loop, speed."""
    osdi = compile_models(env["dir"] / "osdi")
    worst_ppm, phase_ps = oscillator_check(env, osdi, f_target, gain["kv_rel"], sampled["slope"])
    agreement, cpu_per_us, offset = loop_step(env, osdi, gain, sampled, filtered, params, f_target, f_ref)
    return {
        "model_freq_error_ppm": f"{worst_ppm:.2f}",
        "model_phase_error_ps": f"{phase_ps:.3f}",
        "model_linear_step_pct": f"{100 * agreement:.2f}",
        "model_sampler_offset_ps": f"{offset * 1e12:.2f}",
        "model_cpu_per_us_s": f"{cpu_per_us:.2f}",
        "model_speedup": f"{21 * 60 / cpu_per_us:.0f}",
    }
