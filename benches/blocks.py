"""Blocks bench: block runs, loop fit and model runs"""

import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import spice
import fits
import lo_timing
import ring_runs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop_linear  # noqa: E402
import behavioural  # noqa: E402
import cold_start  # noqa: E402
import cosim  # noqa: E402
import noise_budget  # noqa: E402

F_REF = 50e6
TARGETS = (400e6, 500e6, 650e6)
TRIM = 28
WORKERS = 2
V_CENTER = 0.9
V_STEP = 0.1
V_RANGE = (0.5, 1.3)
TAPS = [f"v(tap{k})" for k in range(12)]
TRANSISTOR_CPU_PER_US = 21 * 60

# ring start and the restart under the idle hold at a band change
T_RELEASE = 1e-9
T_FIRE = 2e-9
RESTART_BAND = 0.1e-9
RESTART_HOLD = 0.5e-9
RESTART_FIRE = 0.7e-9
IDLE_LINE = "Vidle idle_src 0 pwl(0 0 {t_release} 0 {t_release+0.1n} {vdd})"
FIRE_LINE = "Vfire fire_src 0 pwl(0 0 {t_fire} 0 {t_fire+0.1n} {vdd})"

# Survey segments are sized on the corner's band guess, run this much slower for a margin; a corner without a
# guess takes tt's scaled for the slowest corner. The tt guess alone made the segments 1.7 to 2.3 times too long at
# tt and ff_cold.
SURVEY_SCALE = 0.85
SLOWEST_SCALE = 0.6
SURVEY_CODES = (0, 21, 42, 63)
SURVEY_STEPS = 20
# A survey for some targets alone stops at the first band that the band guess puts this much below all of them.
SURVEY_BRACKET = 1.2

# gain runs: whole cycles left after each step, cycles in each of the two means read, the drift they may show
# The first cycles after a vtune step or a fire run slow by up to a few percent (failure note on the tuning bench
# reading the first cycle), and a local gain 0.1 V wide needs its frequencies within about 50 ppm.
GAIN_SKIP = 3
GAIN_GROUP = 3
GAIN_DRIFT = 50e-6
# Ring runs at a time step of 40 ps read the period 0.6 to 1% long and scatter it by 2 ps from one cycle to the
# next (ss_hot, band 22); at 10 ps the bias is a few hundred ppm, the same on every level.
GAIN_STEP = 10e-12
# At 10 ps a settled ring's periods can beat with the step by up to 0.16 ps peak to peak, which put two means of four
# cycles 81 ppm apart (drawn ring, ff_cold, band 27, 1.0 V). A run whose means drift apart runs once more at this
# step, where that level kept within 2 fs; a drift that the finer step repeats is the ring's (failure note on the
# gain runs' step beat).
GAIN_FINE_STEP = 5e-12
# the next band is read for its step per code alone
NEIGHBOUR_READ = (2, 1, 1e-3)
# planning guess of Kv/f for the length of each vtune level
PLAN_KV = 0.3
# KLU read the same frequencies to 1 ppm in 21% less CPU time in a 500 MHz gain run at tt, but moved band 63 of the
# survey, whose steps the edges set, by 280 ppm at no saving, so only the gain runs take it.
GAIN_KLU = True

# sampler sweep: reference cycles, offset step per pair of cycles, first offset
# Each offset is sampled twice, so that the step from the held voltage to the sample varies and the charge
# sharing can be fitted apart from Gm.
SAMPLER_CYCLES = 40
# A sweep that gives no large-signal row stops after SAMPLER_SMALL_CYCLES: it reads the samples within 30 ps of the
# zero, which the start offset puts near cycle 18 (all within 60 ps of it by cycle 29 at every corner), and they run
# as in the whole sweep. Fewer than SAMPLER_TAIL samples after the last one read rerun the whole sweep.
SAMPLER_SMALL_CYCLES = 30
SAMPLER_TAIL = 3
SAMPLER_STEP = 10e-12
SAMPLER_START = 90e-12

# pump sweep: divider offsets against the reference edge
# The offsets rise by one step a cycle, so that consecutive divider edges stay a cycle apart.
PUMP_OFFSETS = [k * 1e-9 for k in range(-9, 10)]
PUMP_HIGH = 5e-9
PUMP_VTUNE = 0.9
DEAD_ZONE_FLOOR = 2.0e-9


class BenchError(RuntimeError):
    pass


class DriftError(BenchError):
    """A ring run whose settled means still drift apart."""


def cpu_seconds():
    """CPU time of finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def guess(code, corner=None):
    """Rough frequency of a band for segment lengths only, at a corner of the band guess or else slowest."""
    if corner in ring_runs.GUESS:
        return SURVEY_SCALE / ring_runs.guess_period(code, corner)
    return SLOWEST_SCALE / ring_runs.guess_period(code)


def pwl(points):
    """PWL text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.7g} {v}" for t, v in points) + ")"


def stepped(levels, starts, ramp=50e-12):
    """PWL points of a level held from each start time, ramping over ramp at each change."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start, points[-1][1]), (start + ramp, level)]
    return points


def ring_sources(settings, starts, restarts):
    """Band bits and vtune stepped at the segment starts, through 200 ohm and 1 kohm, and the ring restarted under
    the idle hold wherever the band changes, since a bank unit switched while the pulse runs can lose or add a pulse.
    """
    lines = []
    band_starts = [start + (RESTART_BAND if restart else 0.0) for start, restart in zip(starts, restarts)]
    for bit in range(6):
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for code, _ in settings]
        lines.append(f"Vb{bit} band{bit}_src 0 {pwl(stepped(levels, band_starts))}")
        lines.append(f"Rb{bit} band{bit}_src band{bit} 200")
    levels = [f"{vtune:.5f}" for _, vtune in settings]
    lines.append(f"Vtune vtune_src 0 {pwl(stepped(levels, starts))}")
    lines.append("Rtune vtune_src vtune 1k")

    # idle hold and a new fire at each band change
    idle = [(0.0, "0"), (T_RELEASE, "0"), (T_RELEASE + 50e-12, "{vdd}")]
    fire = [(0.0, "0"), (T_FIRE, "0"), (T_FIRE + 50e-12, "{vdd}")]
    for start, restart in zip(starts, restarts):
        if restart:
            idle += [(start, "{vdd}"), (start + 50e-12, "0"), (start + RESTART_HOLD, "0"),
                     (start + RESTART_HOLD + 50e-12, "{vdd}")]
            fire += [(start, "{vdd}"), (start + 50e-12, "0"), (start + RESTART_FIRE, "0"),
                     (start + RESTART_FIRE + 50e-12, "{vdd}")]
    lines.append(f"Vidle idle_src 0 {pwl(idle)}")
    lines.append(f"Vfire fire_src 0 {pwl(fire)}")
    return "\n".join(lines)


# ring

def ring_run(env, name, settings, frequencies, settle, cycles, steps, least=3, reads=None, step=None, klu=False):
    """One ring run through (code, vtune) settings; tap 0 frequency of each from at least least edges.

    The LO stage is left out for its input load, and every window must carry one pulse in each revolution.
    reads, when given, holds a (skip, group, tolerance) for each setting: the setting then runs skip whole cycles
    and two means of group cycles, and its frequency is read from those means once they agree within tolerance.
    step, when given, is the time step in seconds, else a period of the fastest setting over steps. klu solves
    with KLU.
    """
    t = T_FIRE + 3 / frequencies[0]
    starts, windows, restarts = [], [], []
    # Each segment runs 10% longer than planned, since a band may run slower than its estimate.
    for index, f in enumerate(frequencies):
        restart = index > 0 and settings[index][0] != settings[index - 1][0]
        starts.append(t)
        restarts.append(restart)
        begin = t + (RESTART_FIRE if restart else 0.0)
        if reads is None:
            windows.append((begin + settle / f, begin + 1.1 * (settle + cycles) / f))
        else:
            skip, group, _ = reads[index]
            windows.append((begin, begin + 1.1 * (skip + 2 * group + 1) / f))
        t = windows[-1][1]
    step = step if step is not None else 1 / max(frequencies) / steps
    body = spice.without_lo(spice.body("ring_steps.cir"))
    for line in (IDLE_LINE, FIRE_LINE):
        if line not in body:
            raise BenchError(f"ring_steps.cir no longer holds the source this bench steps: {line}")
        body = body.replace(line, "")
    text = spice.deck(
        f"Ring steps, {name}",
        "\n".join([
            body,
            ring_sources(settings, starts, restarts),
            spice.code_sources("t", "trim", TRIM),
            f".save {' '.join(TAPS)}",
            *([".options klu"] if klu else []),
            f".tran {step:.3g} {t:.5g} 0 {step:.3g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata ring.dat {' '.join(TAPS)}", "quit", ".endc",
        ]),
        {"t_release": f"{T_RELEASE:.4g}", "t_fire": f"{T_FIRE:.4g}"},
    )
    folder = env["dir"] / name
    spice.run(text, folder)
    wave = measure.read_wrdata(folder / "ring.dat")
    taps = [measure.crossing_times(wave["time"], wave[tap], env["vdd"] / 2, "rise") for tap in TAPS]
    found = []
    for (low, high), (code, vtune) in zip(windows, settings):
        inside = taps[0][(taps[0] >= low) & (taps[0] <= high + 1e-12)]
        if inside.size < least:
            raise BenchError(f"{name}: band {code} at {vtune:.3f} V gave {inside.size} tap 0 edges")
        pulses = lo_timing.ring_pulses(taps, inside[0], inside[-1])
        if np.any(pulses != 1):
            raise BenchError(f"{name}: band {code} at {vtune:.3f} V ran {pulses.max()} pulses, so it gives no figure")
        if reads is None:
            found.append(measure.mean_frequency(inside))
            continue
        skip, group, tolerance = reads[len(found)]
        try:
            read = fits.settled_frequency(inside, group, tolerance, skip)
        except fits.DriftError as error:
            raise DriftError(f"{name}: band {code} at {vtune:.3f} V: {error}") from None
        except fits.FitError as error:
            raise BenchError(f"{name}: band {code} at {vtune:.3f} V: {error}") from None
        print(f"{name}: band {code} at {vtune:.3f} V read on cycles {read['first']} to {read['last']} after the "
              f"step, {read['frequency'] / 1e6:.3f} MHz, drift {read['drift'] * 1e6:+.1f} ppm", flush=True)
        found.append(read)
    return found, wave, windows


def survey(env, codes=SURVEY_CODES):
    """Frequency of a few bands at the centre vtune, in the order of SURVEY_CODES."""
    settings = [(code, V_CENTER) for code in codes]
    # The time step stays that of the whole survey, so that a shorter survey runs its bands as the whole one does.
    # A ring view slower than the schematic's (env's "speed", below one) gets segments long enough for its edges.
    plan = [guess(code, env["name"]) * env.get("speed", 1.0) for code in codes]
    step = 1 / max(guess(code, env["name"]) for code in SURVEY_CODES) / SURVEY_STEPS
    found, _, _ = ring_run(env, "survey", settings, plan, 1, 2.5, None, least=2, step=step)
    for code, f in zip(codes, found):
        print(f"survey: band {code} at {V_CENTER} V runs at {f / 1e6:.1f} MHz", flush=True)
    return dict(zip(codes, found))


def bracketing_codes(targets, corner):
    """The first survey codes whose last one the band guess puts below every target by SURVEY_BRACKET.

    The bands run in a fixed order, so a survey cut short after that code runs its bands as the whole one does.
    A corner without a band guess takes every code.
    """
    if corner not in ring_runs.GUESS:
        return SURVEY_CODES
    lowest = min(targets)
    for k, code in enumerate(SURVEY_CODES):
        if 1 / ring_runs.guess_period(code, corner) < lowest / SURVEY_BRACKET:
            return SURVEY_CODES[:k + 1]
    return SURVEY_CODES


def tuning_gain(env, target, code, predicted, per_code, next_band=True):
    """Band code, lock vtune and Kv/f near one target, from four vtune steps of one band.

    per_code is the mean fall of log frequency per code over the survey, used to pick another band. With next_band
    the run reads the next band towards the target last, whose step per code then picks another band in place of
    per_code; its read comes after the four levels, so it changes none of their readings.
    """
    centre = float(np.clip(V_CENTER + (target / predicted - 1) / 0.2, V_RANGE[0] + 1.5 * V_STEP,
                           V_RANGE[1] - 1.5 * V_STEP))
    for attempt in range(3):
        # four vtune steps, then the next band towards the target at the centre vtune if asked
        volts = [centre + V_STEP * k for k in (-1.5, -0.5, 0.5, 1.5)]
        neighbour = int(np.clip(code + (1 if predicted > target else -1), 0, 63))
        settings = [(code, v) for v in volts] + ([(neighbour, V_CENTER)] if next_band else [])
        name = f"gain_{target / 1e6:.0f}_{code:02d}"
        plan = [predicted * (1 + PLAN_KV * (v - centre)) for v in volts]
        plan += [predicted * math.exp(-per_code * (neighbour - code))] * (len(settings) - len(volts))
        read = (env.get("gain_skip", GAIN_SKIP), env.get("gain_group", GAIN_GROUP), GAIN_DRIFT)
        reads = [read] * len(volts) + [NEIGHBOUR_READ] * (len(settings) - len(volts))
        try:
            readings, wave, windows = ring_run(env, name, settings, plan, 0, 0, None, reads=reads, step=GAIN_STEP,
                                               klu=GAIN_KLU)
        except DriftError as error:
            print(f"{error}; running it again at {GAIN_FINE_STEP * 1e12:g} ps steps", flush=True)
            readings, wave, windows = ring_run(env, name + "_fine", settings, plan, 0, 0, None, reads=reads,
                                               step=GAIN_FINE_STEP, klu=GAIN_KLU)
        drifts = [read["drift"] for read in readings[:len(volts)]]
        found = [read["frequency"] for read in readings]
        print(f"{target / 1e6:.0f} MHz: band {code} gives "
              + ", ".join(f"{f / 1e6:.2f} MHz at {v:.3f} V" for f, v in zip(found, volts))
              + (f"; band {neighbour} gives {found[-1] / 1e6:.2f} MHz at {V_CENTER} V" if next_band else ""),
              flush=True)
        next_found = found[-1] if next_band else None
        found = found[:len(volts)]
        # A quadratic carried far past the measured levels is no reading, so the lock must lie within half a step
        # of them; at ss_hot band 13 once put 650 MHz at 0.574 V from levels 0.808 to 1.108 V.
        fit = fits.tuning_point(volts, found, target)
        if (fit is not None and V_RANGE[0] <= fit["vtune"] <= V_RANGE[1]
                and volts[0] - V_STEP / 2 <= fit["vtune"] <= volts[-1] + V_STEP / 2):
            break

        # out of reach of this band: move by the codes that the local step per code suggests
        near_centre = float(np.interp(V_CENTER, volts, found))
        if next_band and neighbour != code and next_found != near_centre:
            per_code = abs(math.log(near_centre / next_found))
        codes = max(1, round(abs(math.log(near_centre / target)) / per_code))
        step = codes if near_centre > target else -codes
        previous, code = code, int(np.clip(code + step, 0, 63))
        if code == previous:
            raise BenchError(f"{target / 1e6:.0f} MHz lies beyond the last band {code}")
        predicted = near_centre * math.exp(-per_code * (code - previous))
        centre = V_CENTER
        low, high = max(V_RANGE[0], volts[0] - V_STEP / 2), min(V_RANGE[1], volts[-1] + V_STEP / 2)
        print(f"{target / 1e6:.0f} MHz lies outside band {previous} between {low:.3f} and {high:.3f} V; "
              f"trying band {code}", flush=True)
    else:
        raise BenchError(f"no band found for {target / 1e6:.0f} MHz in three tries")

    # one period of tap 0 at the setting nearest the lock, for the sampler run
    low, high = windows[int(np.argmin(np.abs(np.array(volts) - fit["vtune"])))]
    tap = fits.one_period(wave["time"], wave["v(tap0)"], env["vdd"], low + GAIN_SKIP / target, high)
    fit.update({"code": code, "tap": tap, "drift": max(drifts, key=abs)})
    print(f"{target / 1e6:.0f} MHz: band {code}, vtune {fit['vtune']:.4f} V, Kv/f {fit['kv_rel']:.4f} /V "
          f"({fit['kv_rel'] * target / 1e6:.1f} MHz/V)", flush=True)
    return fit


# sampler

def sspd_names(netlist):
    """Input devices and degeneration resistors of the sampler's transconductor, read from the netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(r"^\.subckt\s+sspd\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError("the netlist holds no sspd subcircuit")
    devices, resistors = {}, []
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((f for f in fields if f.lower().startswith("sky130_fd_pr__")), "")
        if "fet" in model and fields[2].lower() in ("held", "mid"):
            devices[fields[2].lower()] = (fields[0].lower(), fields[3].lower(), model.lower())
        if "res_high_po" in model:
            sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            resistors.append((fields[0].lower(), fields[1].lower(), fields[2].lower(),
                              float(sizes["w"]), float(sizes["l"])))
    if set(devices) != {"held", "mid"}:
        raise BenchError("the sampler's input pair (gates on held and mid) was not found in the netlist")

    # degeneration: resistors on the path between the two sources
    source_a, source_b = devices["held"][1], devices["mid"][1]
    path = fits.resistor_path(resistors, source_a, source_b)
    if not path:
        raise BenchError(f"no res_high_po path joins the pair's sources {source_a} and {source_b}")
    return devices, path


def sampler_deck(env, tap, code, offset_shift, cycles, devices, resistors, stop=None):
    """Tap 0 train into the tap buffers, reference through its buffer, sampler at band code into a held vtune."""
    period = tap["period"]
    multiple = round((1 / F_REF) / period)
    t_reference = multiple * period
    # linear ramps with the ring's 10-90% edges and mid-rail width
    rise, fall = tap["rise"] / 0.8, tap["fall"] / 0.8
    high = tap["width"] - (rise + fall) / 2
    first = 10e-9 + offset_shift
    references = [first + k * t_reference - SAMPLER_STEP * (k // 2) for k in range(cycles)]
    stop = stop if stop is not None else references[-1] + 0.5 * t_reference
    ramp = [(0.0, "0")]
    for edge in references:
        ramp += [(edge - 0.25e-9, "0"), (edge + 0.25e-9, "{vdd}"), (edge + t_reference / 2 - 0.25e-9, "{vdd}"),
                 (edge + t_reference / 2 + 0.25e-9, "0")]
    step = period / 50
    device = devices["held"]
    gm_vector = f"@m.xsspd.{device[0]}.m{device[2]}[gm]"
    copies = []
    for k, (_, _, _, w, l) in enumerate(resistors):
        copies += [f"Xcopy{k} rcopy{k} 0 0 sky130_fd_pr__res_high_po w={w} l={l}",
                   f"Icopy{k} 0 rcopy{k} 1u"]
    body = f"""
* supply and bias
Vdd vdd 0 {{vdd}}
Vbias_en bias_en 0 {{vdd}}
Xbias bias_en ib_cp ib_gm vdd 0 bias
* the helper pump's bias input, a diode like the sampler's
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tap 0 with the ring's edges and width, through 100 ohm of gate output
Vtap tap_src 0 PULSE(0 {{vdd}} 1n {rise:.4g} {fall:.4g} {high:.4g} {period:.6g})
Rtap tap_src tap0 100
Xtaps tap0 0 0 0 0 0 0 0 0 0 0 0 lo_tap0 lo_tap1 lo_tap2 lo_tap3 sample_out div_out vdd 0 tap_buffers
{spice.code_sources("t", "trim", TRIM)}
Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd 0 lo_buffers
XCl0 lo0 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl1 lo1 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl2 lo2 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCl3 lo3 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Cdivide div_out 0 5f

* reference, 50 ohm source with 0.5 ns edges, one tap offset step later every other cycle
Vref ref_source 0 {pwl(ramp)}
Rref ref_source ref_in 50
Xref ref_in ref_clk sample_clk vdd 0 ref_buffer
Cref ref_clk 0 5f

* sampler at the target's band into vtune held at the centre
Vsspd_en sspd_en 0 {{vdd}}
{spice.code_sources("b", "band", code)}
Xsspd sample_out sample_clk sspd_en band3 band4 band5 ib_gm icp vdd 0 sspd
Vsense icp vtune 0
Vtune vtune 0 {V_CENTER}

* copies of the degeneration resistors at 1 uA
{chr(10).join(copies)}

.save v(tap0) v(sample_out) v(sample_clk) i(vsense) v(xsspd.held) v(xsspd.hold) v(xsspd.share) v(xsspd.win) {gm_vector} {' '.join(f'v(rcopy{k})' for k in range(len(resistors)))}
.tran {step:.3g} {stop:.6g} 0 {step:.3g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata sampler.dat v(tap0) v(sample_out) v(sample_clk) i(vsense) v(xsspd.held) v(xsspd.hold) v(xsspd.share) v(xsspd.win) {gm_vector} {' '.join(f'v(rcopy{k})' for k in range(len(resistors)))}
quit
.endc
"""
    sources = (references, 1e-9 + rise / 2, period)
    # The sampler reads no LO phase, so the LO stage stands as its input load, and only tap 0 is driven, so the
    # tap buffers and that load keep only its path.
    text = spice.cut_taps(spice.without_lo(body), env["netlist"], ["tap0"])
    return spice.deck("Sampler sweep", text), sources, gm_vector


def sampler(env, tap, code, label, cycles=SAMPLER_CYCLES):
    """Charge per sample against the edge offset at band code; S, tau, Gm, the hold shares, the large-signal curve
    and 2/gm.

    cycles below SAMPLER_CYCLES give the figures near the zero alone, with a large-signal curve cut short.
    """
    devices, resistors = sspd_names(env["netlist"])
    vdd = env["vdd"]

    # short run for the buffer delays, then the sweep placed around the zero offset
    text, _, _ = sampler_deck(env, tap, code, 0.0, 1, devices, resistors, stop=12e-9 + 1e-9)
    spice.run(text, env["dir"] / f"sampler_{label}_delay")
    wave = measure.read_wrdata(env["dir"] / f"sampler_{label}_delay" / "sampler.dat")
    samples = measure.crossing_times(wave["time"], wave["v(sample_clk)"], vdd / 2, "rise")
    taps = measure.crossing_times(wave["time"], wave["v(tap0)"], vdd / 2, "rise")
    outputs = measure.crossing_times(wave["time"], wave["v(sample_out)"], vdd / 2, "rise")
    offset = float(measure.phase_errors(samples[:1], taps)[0])
    delay = float(np.median(measure.phase_errors(taps[2:-1], outputs)))
    wanted = -delay - SAMPLER_START
    shift = float((offset - wanted + tap["period"] / 2) % tap["period"] - tap["period"] / 2)

    text, sources, gm_vector = sampler_deck(env, tap, code, shift, cycles, devices, resistors)
    folder = env["dir"] / f"sampler_{label}"
    spice.run(text, folder)
    wave = measure.read_wrdata(folder / "sampler.dat")
    result = fits.sampler_sweep(wave, vdd, gm_vector, *sources)
    if cycles < SAMPLER_CYCLES and result["samples_after_fit"] < SAMPLER_TAIL:
        print(f"sampler at {label}: {result['samples_after_fit']} samples after the last one read in {cycles} "
              f"cycles; running all {SAMPLER_CYCLES}", flush=True)
        return sampler(env, tap, code, label)
    print(f"sampler at {label}: {cycles} reference cycles, {result['samples_after_fit']} samples after the last one "
          f"read", flush=True)
    result["r_deg"] = sum(float(np.median(wave[f"v(rcopy{k})"])) / 1e-6 for k in range(len(resistors)))
    result["two_over_gm_pct"] = 100 * 2 / result["gm_pair"] / result["r_deg"]
    print(f"sampler at {label}: S {result['slope'] / 1e9:.2f} V/ns, tau {result['tau'] * 1e9:.3f} ns, "
          f"Gm {result['gm'] * 1e6:.3f} uS settled, charge slope {result['charge_slope'] * 1e3:.3f} fC/ps, "
          f"zero at {result['zero_offset'] * 1e12:.1f} ps, R_deg {result['r_deg'] / 1e3:.1f} kohm, "
          f"2/gm {result['two_over_gm_pct']:.2f}% of R_deg", flush=True)
    print(f"sampler at {label}: the held node takes {result['hold_share']:.3f} of each new sample and the window "
          f"sees {result['window_share']:.3f}, droop {result['droop'] * 1e3:+.2f} mV a cycle, held moves up to "
          f"{result['held_moves'] * 1e3:+.1f} mV inside the window near the zero", flush=True)
    return result


# pump

def pump(env):
    """Helper pump charge per reference cycle against the divider offset, dead zone on."""
    period = 1 / F_REF
    ramp = 60e-12
    reference, divided = [(0.0, "0")], [(0.0, "0")]
    t0 = 12e-9
    for k, offset in enumerate(PUMP_OFFSETS):
        edge = t0 + k * period
        for points, t in ((reference, edge), (divided, edge + offset)):
            points += [(t, "0"), (t + ramp, "{vdd}"), (t + PUMP_HIGH, "{vdd}"), (t + PUMP_HIGH + ramp, "0")]
    stop = t0 + len(PUMP_OFFSETS) * period
    body = f"""
* supply and bias
Vdd vdd 0 {{vdd}}
Vbias_en bias_en 0 {{vdd}}
Xbias bias_en ib_cp ib_gm vdd 0 bias
* the sampler's bias input, a diode like its own
XMgm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference and divided clocks, 200 ohm sources with 60 ps edges
Vref ref_src 0 {pwl(reference)}
Rref ref_src ref_clk 200
Vdiv div_src 0 {pwl(divided)}
Rdiv div_src div_clk 200

* detector and pump into vtune held at {PUMP_VTUNE} V
Ven en 0 {{vdd}}
Vdz dz_en 0 {{vdd}}
Xpfd ref_clk div_clk en up dn vdd 0 pfd
Xpump up dn en dz_en ib_cp pump_out pump_pulse vdd 0 charge_pump
Cpump_pulse pump_pulse 0 2f
Vsense pump_out vtune 0
Vtune vtune 0 {PUMP_VTUNE}

.save i(vsense) v(ref_clk) v(div_clk)
.tran 20p {stop:.6g} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.dat i(vsense) v(ref_clk) v(div_clk)
quit
.endc
"""
    folder = env["dir"] / "pump"
    spice.run(spice.deck("Pump sweep", body, kit_cells=True), folder)
    wave = measure.read_wrdata(folder / "pump.dat")
    starts = [t0 + k * period - period / 2 for k in range(len(PUMP_OFFSETS))]
    charges = fits.charges(wave["time"], wave["i(vsense)"], starts + [starts[-1] + period])
    result = fits.dead_zone(np.array(PUMP_OFFSETS), charges, DEAD_ZONE_FLOOR)
    for offset, charge in sorted(zip(PUMP_OFFSETS, charges)):
        print(f"pump: divider {offset * 1e9:+.1f} ns gives {charge * 1e15:+.2f} fC", flush=True)
    print(f"pump: up {result['current_up'] * 1e6:.2f} uA after {result['dead_zone_up'] * 1e9:.3f} ns, "
          f"down {result['current_down'] * 1e6:.2f} uA after {result['dead_zone_down'] * 1e9:.3f} ns, "
          f"largest charge below {DEAD_ZONE_FLOOR * 1e9:.1f} ns {result['leak'] * 1e15:.3f} fC", flush=True)
    return result


# filter

def loop_filter(env):
    """R, C1 and C2 of the filter at this corner from its impedance."""
    body = f"""
* supply and controls, preset open
Vdd vdd 0 {{vdd}}
Vpreset preset 0 0
Vlevel vpreset 0 {V_CENTER}
Xfilter vtune preset vpreset vdd 0 loop_filter
Iin 0 vtune DC 0 AC 1
.ac dec 20 1k 1g
.control
run
let zr = real(v(vtune))
let zi = imag(v(vtune))
set wr_singlescale
set wr_vecnames
wrdata filter.dat zr zi
quit
.endc
"""
    folder = env["dir"] / "filter"
    spice.run(spice.deck("Filter impedance", body), folder)
    table = np.loadtxt(folder / "filter.dat", skiprows=1)
    if table.ndim != 2 or table.shape[1] < 3:
        raise BenchError("the filter run wrote no impedance table")
    result = fits.filter_values(table[:, 0], table[:, 1] + 1j * table[:, 2])
    print(f"filter: R {result['r'] / 1e3:.2f} kohm, C1 {result['c1'] * 1e12:.3f} pF, C2 {result['c2'] * 1e12:.4f} pF, "
          f"fit residual {result['residual'] * 100:.2f}%", flush=True)
    return result


# loop

def loop_params(gain, sampled, filtered):
    """Linear loop parameters at one target."""
    return {
        "slope_v_per_s": sampled["slope"], "gm_s": sampled["gm"], "tau_s": sampled["tau"],
        "f_ref_hz": F_REF, "r_ohm": filtered["r"], "c1_f": filtered["c1"], "c2_f": filtered["c2"],
        "kv_rel_per_v": gain["kv_rel"], "hold_share": sampled["hold_share"], "window_share": sampled["window_share"],
    }


def loop_blocks(env, targets=TARGETS, with_pump=True, survey_codes=SURVEY_CODES, large_signal=500e6, next_band=True):
    """Band survey, filter, pump if asked, and the tuning gain and sampler at each target.

    survey_codes are the first codes of SURVEY_CODES to survey; when the targets do not lie above the last of
    them, the whole survey runs. The sampler sweeps the whole offset range at the large_signal target alone (None
    for none). next_band goes to tuning_gain. Returns the surveyed bands, the pump (None without it), the filter, and
    the gain and the sampler at each target that a band reaches.
    """
    if tuple(survey_codes) != SURVEY_CODES[:len(survey_codes)] or len(survey_codes) < 2:
        raise BenchError(f"survey codes {survey_codes} are not the first two or more of {SURVEY_CODES}")
    with ThreadPoolExecutor(WORKERS) as pool:
        # bands, with the pump and filter beside them
        started = [pool.submit(survey, env, tuple(survey_codes)), pool.submit(loop_filter, env)]
        if with_pump:
            started.append(pool.submit(pump, env))
        bands = started[0].result()
        filtered = started[1].result()
        pumped = started[2].result() if with_pump else None
        if min(targets) <= min(bands.values()) and len(bands) < len(SURVEY_CODES):
            print(f"survey: {min(targets) / 1e6:.0f} MHz lies below band {max(bands)}; surveying every band",
                  flush=True)
            bands = survey(env)

        # the band nearest each target at the centre vtune, by log interpolation of the survey
        codes = np.array(sorted(bands))
        logs = np.log([bands[c] for c in codes])
        if np.any(np.diff(logs) >= 0):
            raise BenchError("the surveyed bands do not slow down with the code")
        per_code = float((logs[0] - logs[-1]) / (codes[-1] - codes[0]))
        plans = {}
        for target in targets:
            position = float(np.interp(-math.log(target), -logs, codes))
            code = int(np.clip(round(position), 0, 63))
            predicted = math.exp(float(np.interp(code, codes, logs)))
            plans[target] = (code, predicted, per_code)

        # tuning gain at each target, the 500 MHz run first for the sampler's tap edge
        order = sorted(targets, key=lambda target: target != 500e6)
        # A target that no band reaches leaves its rows unprinted, so they fail as unmeasured.
        gains_future = {target: pool.submit(tuning_gain, env, target, *plans[target], next_band) for target in order}
        gains, samplers = {}, {}
        for target in order:
            try:
                gains[target] = gains_future[target].result()
            except (BenchError, fits.FitError, measure.MeasureError) as error:
                if target == 500e6:
                    raise
                print(f"no loop figures at {target / 1e6:.0f} MHz: {error}", file=sys.stderr, flush=True)
                continue
            # the sampler on the ring's own tap edge at this frequency
            cycles = SAMPLER_CYCLES if target == large_signal else SAMPLER_SMALL_CYCLES
            samplers[target] = pool.submit(sampler, env, gains[target]["tap"], gains[target]["code"],
                                           f"{target / 1e6:.0f}", cycles)
        sampled = {}
        for target, future in samplers.items():
            try:
                sampled[target] = future.result()
            except (BenchError, fits.FitError, measure.MeasureError) as error:
                if target == 500e6:
                    raise
                del gains[target]
                print(f"no loop figures at {target / 1e6:.0f} MHz: {error}", file=sys.stderr, flush=True)
    return bands, pumped, filtered, gains, sampled


def main():
    env = spice.corner()
    wall = time.time()
    rows = {}
    print(f"blocks bench at {env['name']}", flush=True)

    bands, pumped, filtered, gains, sampled = loop_blocks(env)

    # loop figures at each target
    for target in (target for target in TARGETS if target in gains):
        params = loop_params(gains[target], sampled[target], filtered)
        figures = loop_linear.loop_figures(params)
        tag = f"{target / 1e6:.0f}"
        print(f"loop at {tag} MHz: crossover {figures['crossover_hz'] / 1e6:.3f} MHz, phase margin "
              f"{figures['phase_margin_deg']:.1f} deg, bandwidth {figures['bandwidth_hz'] / 1e6:.3f} MHz, "
              f"peaking {figures['peaking_db']:.2f} dB", flush=True)
        rows[f"band_{tag}"] = gains[target]["code"]
        rows[f"vtune_{tag}_v"] = f"{gains[target]['vtune']:.4f}"
        rows[f"kv_rel_{tag}"] = f"{gains[target]['kv_rel']:.4f}"
        rows[f"kv_drift_{tag}_ppm"] = f"{gains[target]['drift'] * 1e6:.1f}"
        rows[f"slope_{tag}_v_per_ns"] = f"{sampled[target]['slope'] / 1e9:.3f}"
        rows[f"hold_share_{tag}"] = f"{sampled[target]['hold_share']:.4f}"
        rows[f"window_share_{tag}"] = f"{sampled[target]['window_share']:.4f}"
        rows[f"crossover_{tag}_mhz"] = f"{figures['crossover_hz'] / 1e6:.4f}"
        rows[f"phase_margin_{tag}_deg"] = f"{figures['phase_margin_deg']:.2f}"
        rows[f"bw_{tag}_mhz"] = f"{figures['bandwidth_hz'] / 1e6:.4f}"
        rows[f"peaking_{tag}_db"] = f"{figures['peaking_db']:.3f}"

    # behavioural model: oscillator check and the step response against the linear loop
    sampled_500 = sampled[500e6]
    params = loop_params(gains[500e6], sampled_500, filtered)
    model = behavioural.check(env, gains[500e6], sampled_500, filtered, params, 500e6, F_REF)

    rows.update({
        "slope_v_per_ns": f"{sampled_500['slope'] / 1e9:.3f}",
        "tau_ns": f"{sampled_500['tau'] * 1e9:.4f}",
        "gm_us": f"{sampled_500['gm'] * 1e6:.4f}",
        "gm_r_deg": f"{sampled_500['gm'] * sampled_500['r_deg']:.4f}",
        "held_moves_mv": f"{sampled_500['held_moves'] * 1e3:.2f}",
        "gm_swing_low_pct": f"{sampled_500['gm_low_pct']:.2f}",
        "gm_swing_high_pct": f"{sampled_500['gm_high_pct']:.2f}",
        "gm_near_low_pct": f"{sampled_500['gm_near_low_pct']:.2f}",
        "gm_near_high_pct": f"{sampled_500['gm_near_high_pct']:.2f}",
        "held_swing_low_v": f"{sampled_500['swing_low']:.3f}",
        "held_swing_high_v": f"{sampled_500['swing_high']:.3f}",
        "two_over_gm_pct": f"{sampled_500['two_over_gm_pct']:.3f}",
        "sampler_zero_ps": f"{sampled_500['zero_offset'] * 1e12:.2f}",
        "pump_up_ua": f"{pumped['current_up'] * 1e6:.3f}",
        "pump_down_ua": f"{pumped['current_down'] * 1e6:.3f}",
        "t_dz_ns": f"{min(pumped['dead_zone_up'], pumped['dead_zone_down']) * 1e9:.3f}",
        "t_dz_max_ns": f"{max(pumped['dead_zone_up'], pumped['dead_zone_down']) * 1e9:.3f}",
        "dz_leak_fc": f"{pumped['leak'] * 1e15:.3f}",
        "filter_r_kohm": f"{filtered['r'] / 1e3:.3f}",
        "filter_c1_pf": f"{filtered['c1'] * 1e12:.4f}",
        "filter_c2_pf": f"{filtered['c2'] * 1e12:.4f}",
    })
    rows.update(model)

    # noise budget through this corner's loop at 500 MHz
    # A budget that cannot finish leaves its figures unprinted, so the jitter rows fail as unmeasured while the
    # other rows of this bench still stand.
    try:
        # The 500 MHz band of the gain runs saves the budget's own band search.
        noise = noise_budget.budget(env, params, band=(gains[500e6]["code"], 1 / 500e6))
        noise_budget.write_spectra(env["dir"] / "phase_noise.csv", noise.pop("spectra"))
        print(f"The noise figures below are an {noise_budget.ESTIMATE} (schematic, {env['name']}).", flush=True)
        rows.update({name: f"{value:.4g}" for name, value in noise.items()})
    except (noise_budget.NoiseError, measure.MeasureError, spice.SimulationError) as error:
        print(f"noise budget failed, jitter_ps not printed: {error}", file=sys.stderr, flush=True)

    # cold start under the controller, when the controller is in the project
    # A cold start that cannot run or does not lock leaves lock_time_us unprinted, so its row fails as unmeasured.
    rtl = ROOT / "rtl"
    if (rtl / "controller.sv").is_file():
        try:
            lock_us, per_us = cold_start.run(env, rtl, bands, gains[500e6], sampled_500, filtered, pumped)
            rows["lock_time_us"] = f"{lock_us:.3f}"
            rows["cold_cpu_per_us_s"] = f"{per_us:.2f}"
            rows["cold_speedup"] = f"{TRANSISTOR_CPU_PER_US / per_us:.0f}"
        except (cosim.CosimError, spice.SimulationError, measure.MeasureError) as error:
            print(f"cold start failed, lock_time_us not printed: {error}", file=sys.stderr, flush=True)
    else:
        print(f"cold start not run: no controller at {rtl / 'controller.sv'}; lock_time_us not printed",
              file=sys.stderr, flush=True)
    cpu = cpu_seconds()
    rows["cpu_s"] = f"{cpu:.0f}"
    rows["wall_s"] = f"{time.time() - wall:.0f}"
    for key, value in rows.items():
        print(f"{key} = {value}", flush=True)


if __name__ == "__main__":
    spice.run_bench(main, (loop_linear.LoopError, fits.FitError, BenchError, behavioural.ModelError,
                           noise_budget.NoiseError))
