"""Tuning bench: the bands that can serve the range at both ends of the fine-tune range, with the gate timing."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import ring_runs
import ring_timing
import spice

VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.5, 0.9, 1.3
TRIM = 32
BANDS = 64
# runs at a time in run_groups by default, as the loop and handover benches call it; this bench runs two at a time
WORKERS = 4
BENCH_WORKERS = 2
# bands added at a time while an edge band of the measured set still serves the range
EXTEND = 4
EDGE = 0.1e-9
F_LOW, F_HIGH = 400e6, 650e6
F_NEAREST = (400e6, 500e6, 650e6)
# The bands measured are those predicted to reach 400 to 650 MHz, and the measured set grows while an edge band
# still reaches it, so it ends with a band beyond the range on each side for the overlap.
SERVE_LOW, SERVE_HIGH = F_LOW, F_HIGH
TAPS = [f"v(tap{k})" for k in range(12)]
SIGNALS = TAPS
RESETS = [f"v(xring.xg{k}.rst)" for k in range(12)]
IDLE_LINE = "Vidle idle_src 0 pwl(0 0 {t_release} 0 {t_release+0.1n} {vdd})"
FIRE_LINE = "Vfire fire_src 0 pwl(0 0 {t_fire} 0 {t_fire+0.1n} {vdd})"
VTUNE_LINE = "Vtune vtune_src 0 {vtune_v}"

# Each band starts from an idle hold: the band bits change while every gate is held in reset, then the ring is
# released and fired again, so a bank unit switched mid-cycle can never launch a second pulse.
HOLD = 0.5e-9
FIRE_AFTER = 0.2e-9
# The first revolution after a start is skipped, so every window sees the reset nodes as they run.
FIRST = 0.3e-9
# The vtune line (200 ohm source, about 100 fF) settles within 1 mV in this time after a step.
SETTLE = 0.25e-9
VTUNE_SOURCE = ("Rtune vtune_src vtune 1k", "Rtune vtune_src vtune 200")
MARGIN = 1.08
# The gate timing needs each gate's whole pulse, and its last reset end before an input rise, at the window's vtune.
# With it, every vtune step is held this part of a predicted period longer, and the timing is read from there on.
TIMING_LEAD = 0.65

# Settled reading: after each vtune step the ring runs one predicted period before the window, and after fire two,
# and the window's first revolution is read and checked against the next. In runs of this bench's deck at tt
# (schematic) the first revolution after a step ran up to 1.7% slow and the second within 0.08% of the settled
# period (band 32 at 1.3 V), and the second after fire up to 0.16% slow at tt and 0.06% at ss_hot.
STEP_LEAD = 1.0
FIRE_LEAD = 2.0
READ_REVOLUTIONS = 1
# Largest drift from the revolution read into the next one for range, overlap, reach, Kv/f and the gate timing
SETTLED_DRIFT = 1e-3
# A rerun reads means over this many revolutions. At ff_cold band 0 at 0.9 V runs about 32 time steps a period,
# and successive single revolutions there differed by up to 0.2% from the steps alone (ring runs of this bench's
# deck, schematic), where means over four agreed within 0.02%.
RERUN_REVOLUTIONS = 4

# The end bands' periods at 0.5 V ran at up to 1.14 times those at 0.9 V, which ring_runs' band guess gives (band 63
# at ff_cold), so the probe stretches the guess by more than that; a short guess costs one rerun with twice the time.
PROBE_STRETCH = {VTUNE_LOW: 1.25, VTUNE_MID: 1.1, VTUNE_HIGH: 1.05}
# A band's fine tune reaches about 10% either way from 0.9 V, so band 63 with a 0.9 V guess outside 0.7 x 400 to
# 1.3 x 650 MHz cannot serve the range, and its 0.9 V window, the longest of the probe, is not run. At ff_cold (side
# by side, schematic) band 0's 1.3 V figure read after a 0.8 V step came 0.09% above the one after 0.4 V.
END_NEAR = (0.7, 1.3)
# The straight line between the end bands overestimates the period by up to 18% in mid-bank. Every eighth chosen band
# is measured on it first, and the others take their period from the measured bands around them.
FIRST_ROUND_STEP = 8
# Interpolation between the first-round bands came within 1.5% of the measured period at every corner.
GUESS_SPARE = 1.03
# This bench's band runs bypass unchanged devices and read the period and gate timing from settled revolutions
# (schedule_deck, run_settings).
BAND_RUNS = {"bypass": True, "timing": True, "revolutions": READ_REVOLUTIONS}


def end_levels(code, corner):
    """vtune levels of an end band's probe: 0.9 V on band 0, and on band 63 where its guess lies near the range.

    Band 0 keeps its short 0.9 V window, so that the top of the range is read after the same 0.4 V step as before.
    Band 63 far from the range needs no 0.9 V figure, and a band that the guess misplaces still gets it in the
    bench's run for bands that serve the range without one.
    """
    frequency = 1 / ring_runs.guess_period(code, corner)
    if code == 0 or END_NEAR[0] * F_LOW <= frequency <= END_NEAR[1] * F_HIGH:
        return [VTUNE_LOW, VTUNE_MID, VTUNE_HIGH]
    return [VTUNE_LOW, VTUNE_HIGH]


def pwl(points):
    """Piecewise-linear source text from (time, level) steps."""
    text, level = ["0 " + str(points[0][1])], points[0][1]
    for time, after in points[1:]:
        if after != level:
            text += [f"{time:.5g} {level}", f"{time + EDGE:.5g} {after}"]
            level = after
    return "pwl(" + " ".join(text) + ")"


def first_round(chosen):
    """Every FIRST_ROUND_STEP-th chosen band and the last, measured before the others."""
    if not chosen:
        raise measure.MeasureError("no band chosen to measure")
    first = list(chosen[::FIRST_ROUND_STEP])
    if chosen[-1] not in first:
        first.append(chosen[-1])
    return first


def interpolated_period(code, measured):
    """Period of a band from measured {code: period} at the same vtune, linear in the code.

    It takes the nearest measured bands on either side where they lie within two first-round steps of each other,
    and otherwise the two nearest bands on the nearer side.
    """
    if code in measured:
        return measured[code]
    below = sorted(c for c in measured if c < code)
    above = sorted(c for c in measured if c > code)
    sides = []
    if len(below) >= 2:
        sides.append((code - below[-1], below[-1], below[-2]))
    if len(above) >= 2:
        sides.append((above[0] - code, above[0], above[1]))
    if below and above and above[0] - below[-1] <= 2 * FIRST_ROUND_STEP:
        near, far = below[-1], above[0]
    elif sides:
        _, near, far = min(sides)
    elif below and above:
        near, far = below[-1], above[0]
    else:
        raise measure.MeasureError(f"band {code} needs two measured bands to guess its period, got {sorted(measured)}")
    period = measured[near] + (measured[far] - measured[near]) * (code - near) / (far - near)
    if not period > 0:
        raise measure.MeasureError(f"band {code}: the measured bands {near} and {far} give no positive period")
    return period


def plan(settings, periods, tail=False, lead=0.0, revolutions=0, ahead=1.0):
    """Time plan of one run: settings are (code, trim, [vtune, ...]) with one predicted period per vtune.

    With lead, each vtune step is held that part of the level's predicted period longer before its window. With
    revolutions, each vtune step is held STEP_LEAD predicted periods before its window (FIRE_LEAD after fire), both
    times ahead, and each window holds 2 * revolutions + 1 predicted periods, for the revolutions read, the same
    number after them and the spread of the taps' first rises.
    """
    if len(settings) != len(periods) or any(len(s[2]) != len(p) for s, p in zip(settings, periods)):
        raise measure.MeasureError("each vtune level of each setting needs one predicted period")
    time, steps, windows = 0.0, [], []
    for (code, trim, vtunes), predicted in zip(settings, periods):
        hold = time
        fire = hold + HOLD + FIRE_AFTER
        time = fire + FIRST + (FIRE_LEAD * ahead if revolutions else 1.0) * predicted[0]
        steps.append({"hold": hold, "release": hold + HOLD, "fire": fire, "code": code, "trim": trim,
                      "vtune": [(hold, vtunes[0])]})
        for index, (vtune, period) in enumerate(zip(vtunes, predicted)):
            if index:
                steps[-1]["vtune"].append((time, vtune))
                time += SETTLE + (STEP_LEAD * ahead if revolutions else lead) * period
            length = MARGIN * (2 * revolutions + 1 if revolutions else 1) * period + 0.1e-9
            windows.append(((code, trim, vtune), time, time + length))
            time = windows[-1][2]

    # With tail, run on for half a period past the last window.
    return steps, windows, time + (periods[-1][-1] / 2 if tail else 0.0)


def schedule_deck(steps, stop, name, bypass=False, signals=SIGNALS):
    """One ring run that restarts the ring for each band and steps vtune within it, with the LO stage's load alone."""
    body = spice.without_lo(spice.body("ring.cir"))
    for line in (IDLE_LINE, FIRE_LINE, VTUNE_LINE, VTUNE_SOURCE[0]):
        if line not in body:
            raise measure.MeasureError(f"ring.cir no longer holds the source this bench steps: {line}")
    idle = [(0.0, "0")]
    fire = [(0.0, "0")]
    for step in steps:
        idle += [(step["hold"], "0"), (step["release"], "{vdd}")]
        fire += [(step["hold"], "0"), (step["fire"], "{vdd}")]
    vtune = [point for step in steps for point in step["vtune"]]
    body = body.replace(IDLE_LINE, "Vidle idle_src 0 " + pwl(idle))
    body = body.replace(FIRE_LINE, "Vfire fire_src 0 " + pwl(fire))
    body = body.replace(VTUNE_LINE, "Vtune vtune_src 0 " + pwl(vtune)).replace(*VTUNE_SOURCE)
    lines = [body]
    # band and trim bits change a little after the hold begins
    for name_bits, key in (("band", "code"), ("trim", "trim")):
        for bit in range(6):
            levels = [(0.0, "{vdd}" if (steps[0][key] >> bit) & 1 else "0")]
            levels += [(step["hold"] + 0.05e-9, "{vdd}" if (step[key] >> bit) & 1 else "0") for step in steps]
            lines.append(f"V{name_bits[0]}{bit} {name_bits}{bit}_src 0 {pwl(levels)}")
            lines.append(f"R{name_bits[0]}{bit} {name_bits}{bit}_src {name_bits}{bit} 200")
    # Device bypass skips a device whose voltages moved less than the tolerances since its last evaluation. It took 29%
    # off the CPU time of a run of bands 10 and 30 at tt and moved their periods by 0.03% at most.
    lines += [
        f".save {' '.join(signals)}",
        ".options klu" + (" bypass=1" if bypass else ""),
        f".tran 20p {stop:.5g}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata taps.dat " + " ".join(signals), "quit", ".endc",
    ]
    return spice.deck(f"Tuning, {name}", "\n".join(lines), {"vtune_v": 0.9, "t_release": "1n", "t_fire": "2n"})


def run_settings(env, name, settings, periods, bypass=False, tail=False, timing=False, revolutions=0, ahead=1.0):
    """Run the settings in one deck; return the period, pulse count and gate timing of each window.

    The gate timing (ring_timing.gate_margins) is read only with timing, and is None otherwise or where it cannot be
    read. With revolutions, the period is the taps' mean over that many revolutions from the window's first tap rise
    (ring_timing.settled_period), the gate timing is read from the same first rise on, and each window also returns
    the drift into the same number of revolutions after those read; ahead scales the settled plan's lead times.
    """
    lead = TIMING_LEAD if timing and not revolutions else 0.0
    steps, windows, stop = plan(settings, periods, tail, lead, revolutions, ahead)
    predicted = [period for group in periods for period in group]
    folder = env["dir"] / name
    spice.run(schedule_deck(steps, stop, name, bypass, SIGNALS + (RESETS if timing else [])), folder)
    wave = measure.read_wrdata(folder / "taps.dat")
    vdd = env["vdd"]
    edges = [measure.crossing_times(wave["time"], wave[tap], vdd / 2, "rise") for tap in TAPS]
    if timing:
        falls = [measure.crossing_times(wave["time"], wave[tap], vdd / 2, "fall") for tap in TAPS]
        reset_rises = [measure.crossing_times(wave["time"], wave[node], vdd / 2, "rise") for node in RESETS]
        reset_falls = [measure.crossing_times(wave["time"], wave[node], vdd / 2, "fall") for node in RESETS]
    found = {}
    for (key, start, end), guess in zip(windows, predicted):
        try:
            if revolutions:
                read = ring_timing.settled_period(edges, start, end, revolutions)
                period, first, drift = read["period"], read["first"], read["drift"]
            else:
                period = measure.window_period(edges, start, end)
                first = min(tap[tap >= start][0] for tap in edges if np.any(tap >= start))
            # The mean period over the taps may end a little past the first tap's own next rise, so a settled
            # reading counts the rises within all but half a stage of it.
            span = period * (1 - 1 / (2 * len(TAPS))) if revolutions else period - 1e-13
            pulses = measure.rises_between(edges, first, first + span) / len(TAPS)
        except measure.MeasureError:
            found[key] = None
            continue
        margins = None
        if timing:
            # half a stage before the first rise, so that the gate it drives starts from this revolution
            begin = first - period / 24 if revolutions else start - lead * guess
            try:
                margins = ring_timing.gate_margins(edges, falls, reset_rises, reset_falls, begin, end, period)
            except measure.MeasureError as error:
                print(f"{name}: band {key[0]} at vtune {key[2]} V gave no gate timing: {error}", flush=True)
        found[key] = (period, pulses, margins) + ((drift,) if revolutions else ())
    return found


def unsettled(value, revolutions):
    """Whether a settled reading drifted more than SETTLED_DRIFT into the revolutions after it."""
    return bool(revolutions) and value is not None and abs(value[3]) > SETTLED_DRIFT


def rerun_settings(settings, periods, results, lacks):
    """The windows to run again: each band with only its levels that lacks(key) picks, and their periods.

    A level read with a period keeps that period with GUESS_SPARE, a closer guess than the band's first one even
    where it drifted; a level that gave no figure takes twice its first guess, as its window may have been too short.
    """
    again_settings, again_periods = [], []
    for (code, trim, vtunes), guesses in zip(settings, periods):
        levels = [(vtune, guess) for vtune, guess in zip(vtunes, guesses) if lacks((code, trim, vtune))]
        if not levels:
            continue
        again_settings.append((code, trim, [vtune for vtune, _ in levels]))
        again_periods.append([GUESS_SPARE * results[(code, trim, vtune)][0] if results.get((code, trim, vtune))
                              else 2 * guess for vtune, guess in levels])
    return again_settings, again_periods


def middle_period(code, results, trim=TRIM):
    """0.9 V period of a band read at 0.5 and 1.3 V, by the ratio of the nearest band read at all three.

    The ratio of the 0.9 V period to the geometric mean of the two ends changes little from band to band, where a
    line through the 0.9 V figures of bands several codes away ran short of the period (ss_hot, bands 28 to 31).
    Returns the period with GUESS_SPARE, or None where the band or no other band has the figures.
    """
    levels = (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH)
    full = [other for other in sorted({key[0] for key in results})
            if all(results.get((other, trim, vtune)) for vtune in levels)]
    ends = [results.get((code, trim, vtune)) for vtune in (VTUNE_LOW, VTUNE_HIGH)]
    if not full or not all(ends):
        return None
    near = min(full, key=lambda other: (abs(other - code), other))
    low, mid, high = (results[(near, trim, vtune)][0] for vtune in levels)
    return GUESS_SPARE * mid / np.sqrt(low * high) * np.sqrt(ends[0][0] * ends[1][0])


def run_groups(env, prefix, settings, periods, runs=None, workers=None, **options):
    """Split settings over a number of runs, some at a time, and rerun every missed window with twice the time.

    Runs and workers default to WORKERS; options (bypass, tail, timing, revolutions) go to run_settings. With
    revolutions, a window that drifted more than SETTLED_DRIFT is rerun too, and the rerun reads means over
    RERUN_REVOLUTIONS revolutions, from twice the step-ahead time (rerun_settings).
    """
    runs, workers = runs or WORKERS, workers or WORKERS
    groups = [list(range(run, len(settings), runs)) for run in range(runs)]
    groups = [group for group in groups if group]
    with ThreadPoolExecutor(min(workers, len(groups))) as pool:
        parts = pool.map(lambda pair: run_settings(env, f"{prefix}{pair[0]}", [settings[i] for i in pair[1]],
                                                   [periods[i] for i in pair[1]], **options), enumerate(groups))
        results = {key: value for part in parts for key, value in part.items()}
    revolutions = options.get("revolutions", 0)

    def lacks(key):
        value = results.get(key)
        return value is None or (options.get("timing") and value[2] is None) or unsettled(value, revolutions)

    missed = [index for index, (code, trim, vtunes) in enumerate(settings)
              if any(lacks((code, trim, v)) for v in vtunes)]
    if missed and not revolutions:
        print(f"bands {[settings[i][0] for i in missed]} missed a window, rerunning them with windows twice as long",
              flush=True)
        again = run_settings(env, f"{prefix}_rerun", [settings[i] for i in missed],
                             [[2 * p for p in periods[i]] for i in missed], **options)
        results.update({key: value for key, value in again.items() if value is not None or key not in results})
    elif missed:
        again_settings, again_periods = rerun_settings(settings, periods, results, lacks)
        print(f"windows {[(s[0], v) for s in again_settings for v in s[2]]} (band, vtune) missed or drifted more "
              f"than {SETTLED_DRIFT * 100:g}%, rerunning them alone with means over {RERUN_REVOLUTIONS} revolutions "
              "from twice the step-ahead time", flush=True)
        rerun = dict(options, revolutions=max(RERUN_REVOLUTIONS, revolutions), ahead=2.0)
        parts = [list(range(run, len(again_settings), runs)) for run in range(runs)]
        parts = [part for part in parts if part]
        with ThreadPoolExecutor(min(workers, len(parts))) as pool:
            again = pool.map(lambda pair: run_settings(env, f"{prefix}_rerun{pair[0]}",
                                                       [again_settings[i] for i in pair[1]],
                                                       [again_periods[i] for i in pair[1]], **rerun),
                             enumerate(parts))
            again = {key: value for part in again for key, value in part.items()}
        results.update({key: value for key, value in again.items() if value is not None or key not in results})
    return results


def main():
    env = spice.corner()

    # probe both end bands at both ends of vtune, and at 0.9 V where the band guess puts them near the range
    levels = [VTUNE_LOW, VTUNE_MID, VTUNE_HIGH]
    probe_settings = [(code, TRIM, end_levels(code, env["name"])) for code in (0, BANDS - 1)]
    print(f"tuning at {env['name']}: probing " + " and ".join(
        f"band {code} at vtune " + ", ".join(f"{vtune:g}" for vtune in vtunes) + " V"
        for code, _, vtunes in probe_settings), flush=True)
    guesses = [[PROBE_STRETCH[vtune] * ring_runs.guess_period(code, env["name"]) for vtune in vtunes]
               for code, _, vtunes in probe_settings]
    probe = run_groups(env, "probe", probe_settings, guesses, runs=1, **BAND_RUNS)
    if any(probe.get((code, TRIM, vtune)) is None for code, _, vtunes in probe_settings for vtune in vtunes):
        raise measure.MeasureError(f"the ring does not run at both ends of the bank: {probe}")
    ends = {vtune: (probe[(0, TRIM, vtune)][0], probe[(BANDS - 1, TRIM, vtune)][0])
            for vtune in (VTUNE_LOW, VTUNE_HIGH)}
    ends[VTUNE_MID] = tuple(probe[(code, TRIM, VTUNE_MID)][0] if (code, TRIM, VTUNE_MID) in probe
                            else np.sqrt(probe[(code, TRIM, VTUNE_LOW)][0] * probe[(code, TRIM, VTUNE_HIGH)][0])
                            for code in (0, BANDS - 1))
    print(f"band 0 runs at {1e-6 / ends[VTUNE_LOW][0]:.1f} to {1e-6 / ends[VTUNE_HIGH][0]:.1f} MHz, band {BANDS - 1} "
          f"at {1e-6 / ends[VTUNE_LOW][1]:.1f} to {1e-6 / ends[VTUNE_HIGH][1]:.1f} MHz", flush=True)

    # Only the bands whose predicted range can meet 0.8 x 400 to 1.2 x 650 MHz are measured, with both end bands.
    # The prediction is a straight line in period at each vtune; the edges of the set are checked below.
    def predicted(code, vtune=VTUNE_MID):
        fast, slow = ends[vtune]
        return fast + (slow - fast) * code / (BANDS - 1)

    def may_serve(code, low, high):
        return 1 / predicted(code, VTUNE_HIGH) >= 0.95 * low and 1 / predicted(code, VTUNE_LOW) <= 1.05 * high

    chosen = [code for code in range(1, BANDS - 1) if may_serve(code, SERVE_LOW, SERVE_HIGH)]
    print(f"measuring bands {chosen[0]} to {chosen[-1]} and both end bands; the others are predicted not to serve "
          f"{SERVE_LOW / 1e6:.0f} to {SERVE_HIGH / 1e6:.0f} MHz at this corner", flush=True)
    results = dict(probe)

    def guessed(code, vtune):
        """Period from the measured bands around the code, with room for the interpolation error."""
        measured = {key[0]: value[0] for key, value in results.items() if key[2] == vtune and value}
        return GUESS_SPARE * interpolated_period(code, measured)

    def setting(code, period):
        """Both ends, and 0.9 V where the band's guessed periods say that it may serve 400 to 650 MHz, stepped up.

        The guess is the straight line in the first round and the measured bands around the band after it. A band
        without 0.9 V steps 0.8 V to 1.3 V, and that window too is read where it has settled or is run again (band
        17 at tt).
        """
        guess = {vtune: period(code, vtune) for vtune in levels}
        may = 1 / guess[VTUNE_HIGH] >= 0.95 * F_LOW and 1 / guess[VTUNE_LOW] <= 1.05 * F_HIGH
        vtunes = levels if may else [VTUNE_LOW, VTUNE_HIGH]
        return (code, TRIM, vtunes), [guess[vtune] for vtune in vtunes]

    def middle_guess(code):
        period = middle_period(code, results)
        return period if period is not None else guessed(code, VTUNE_MID)

    def measure_bands(prefix, codes, period):
        pairs = [setting(code, period) for code in codes]
        results.update(run_groups(env, prefix, [pair[0] for pair in pairs], [pair[1] for pair in pairs],
                                  runs=BENCH_WORKERS, workers=BENCH_WORKERS, **BAND_RUNS))

    # every eighth chosen band on the straight line, then the rest between them
    first = first_round(chosen)
    print(f"first round: bands {first} on the straight-line guess", flush=True)
    measure_bands("bands", first, predicted)
    rest = [code for code in chosen if code not in first]
    if rest:
        print(f"second round: {len(rest)} bands guessed from the measured bands around them", flush=True)
        measure_bands("fill", rest, guessed)

    # extend the measured set while an edge band still serves the range
    while True:
        measured = sorted({code for code, _, _ in results})
        inner = [code for code in measured if 0 < code < BANDS - 1]
        extra = []
        for edge_code, step in ((min(inner), -1), (max(inner), 1)):
            low, high = results.get((edge_code, TRIM, VTUNE_LOW)), results.get((edge_code, TRIM, VTUNE_HIGH))
            serves = low and high and 1 / low[0] <= SERVE_HIGH and 1 / high[0] >= SERVE_LOW
            neighbours = [edge_code + step * k for k in range(1, EXTEND + 1)]
            if serves:
                extra += [code for code in neighbours if 0 < code < BANDS - 1 and code not in measured]
        if not extra:
            break
        print(f"bands {extra} border the measured set and may serve the range, measuring them", flush=True)
        measure_bands(f"extend{min(extra)}_", sorted(extra), guessed)

    # 0.9 V on every band that turned out to serve 400 to 650 MHz without a figure there
    def serves_range(code):
        low, high = results.get((code, TRIM, VTUNE_LOW)), results.get((code, TRIM, VTUNE_HIGH))
        return low and high and 1 / high[0] >= F_LOW and 1 / low[0] <= F_HIGH

    lacking = sorted(code for code in {key[0] for key in results}
                     if serves_range(code) and (code, TRIM, VTUNE_MID) not in results)
    if lacking:
        print(f"bands {lacking} serve the range but were predicted not to, measuring them at 0.9 V", flush=True)
        results.update(run_groups(env, "middle", [(code, TRIM, [VTUNE_MID]) for code in lacking],
                                  [[middle_guess(code)] for code in lacking],
                                  runs=BENCH_WORKERS, workers=BENCH_WORKERS, **BAND_RUNS))

    # every window must hold one whole cycle of exactly one pulse
    dead = sorted(key for key, value in results.items() if value is None)
    for code, trim, vtune in dead:
        print(f"band {code} at vtune {vtune} V gave no whole cycle", flush=True)
    wrong = sorted((key, value[1]) for key, value in results.items() if value and value[1] != 1)
    for (code, trim, vtune), pulses in wrong:
        print(f"band {code} at vtune {vtune} V ran {pulses:g} pulses", flush=True)

    # every window read where two successive revolutions agree
    drifts = {key: value[3] for key, value in results.items() if value}
    if not drifts:
        raise measure.MeasureError("no window gave a settled reading")
    unsettled_keys = sorted(key for key, value in results.items() if unsettled(value, READ_REVOLUTIONS))
    for code, trim, vtune in unsettled_keys:
        print(f"band {code} at vtune {vtune} V drifted {drifts[(code, trim, vtune)] * 1e6:+.0f} ppm into the next "
              f"revolutions, over {SETTLED_DRIFT * 1e6:.0f} ppm after its rerun", flush=True)
    if unsettled_keys:
        raise measure.MeasureError(f"{len(unsettled_keys)} windows did not settle within {SETTLED_DRIFT * 100:g}%, "
                                   "so their figures would be read from a drifting ring")
    worst_drift = max(drifts, key=lambda key: abs(drifts[key]))
    print(f"largest drift {drifts[worst_drift] * 1e6:+.0f} ppm into the next revolutions at band {worst_drift[0]}, "
          f"vtune {worst_drift[2]} V, over {len(drifts)} windows", flush=True)
    frequency = {(code, vtune): 1 / value[0] for (code, trim, vtune), value in results.items() if value}
    if not frequency:
        raise measure.MeasureError("no band oscillates")

    # overlap of each measured band with the next, slower one
    measured = sorted({code for code, _ in frequency})
    inner = [code for code in measured if 0 < code < BANDS - 1]
    span = list(range(min(inner), max(inner) + 1))
    lows = [frequency.get((code, VTUNE_LOW)) for code in span]
    highs = [frequency.get((code, VTUNE_HIGH)) for code in span]
    for code in measured:
        figures = [frequency.get((code, vtune)) for vtune in (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH)]
        drift = [drifts.get((code, TRIM, vtune)) for vtune in (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH)]
        print(f"band {code}: " + ", ".join(f"{value / 1e6:.1f}" if value else "none" for value in figures)
              + " MHz at vtune 0.5, 0.9 and 1.3 V, drift into the next revolution "
              + ", ".join(f"{value * 1e6:+.0f}" if value is not None else "none" for value in drift) + " ppm",
              flush=True)
    inverted = [code for code, low, high in zip(span, lows, highs) if low and high and high <= low]
    if any(value is None for value in lows + highs) or inverted:
        worst, least = -1, -100.0
        print(f"a band end without a figure, or a band slower at 1.3 V than at 0.5 V ({inverted}), leaves a hole "
              f"in the range", flush=True)
    else:
        worst, least = measure.least_overlap(lows, highs)
        worst = span[worst]
        print(f"least overlap between bands {worst} and {worst + 1} (bands {span[0]} to {span[-1]} measured)",
              flush=True)

    # fine-tune reach around 0.9 V on every band that can serve the range
    reaches = {}
    for code in measured:
        low, mid, high = (frequency.get((code, v)) for v in (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH))
        if low and high and high >= F_LOW and low <= F_HIGH:
            if not mid:
                raise measure.MeasureError(f"band {code} can serve the range but has no figure at 0.9 V")
            reaches[code] = 100 * min(high / mid - 1, 1 - low / mid)
    for code, reach in reaches.items():
        print(f"band {code}: {frequency[(code, VTUNE_LOW)] / 1e6:.1f} to {frequency[(code, VTUNE_HIGH)] / 1e6:.1f} MHz, "
              f"reach {reach:.1f}%", flush=True)
    np.savetxt(env["dir"] / "bands.txt",
               [[code, frequency.get((code, VTUNE_LOW), 0), frequency.get((code, VTUNE_MID), 0),
                 frequency.get((code, VTUNE_HIGH), 0)] for code in measured],
               header="band f_0.5V f_0.9V f_1.3V")

    # gate timing over every window of the bands that serve the range
    timed = [(key, value[2]) for key, value in results.items()
             if value and key[0] in reaches and value[1] == 1]
    untimed = sorted(key for key, value in results.items() if value and key[0] in reaches and value[2] is None)
    for code, trim, vtune in untimed:
        print(f"band {code} at vtune {vtune} V serves the range but gave no gate timing", flush=True)
    worst = {}
    if timed and not untimed:
        for name in ("low", "high", "rearm"):
            value, index, gate = ring_timing.least([margins for _, margins in timed], name)
            code, trim, vtune = timed[index][0]
            worst[name] = value
            print(f"least {name} margin {value * 1e12:.1f} ps at band {code}, vtune {vtune} V, gate {gate}", flush=True)
        widths = [margins["width"] for _, margins in timed]
        print(f"gate widths {min(map(min, widths)) * 1e12:.0f} to {max(map(max, widths)) * 1e12:.0f} ps over "
              f"{len(timed)} windows of the bands that serve the range", flush=True)

    # bands nearest 400, 500 and 650 MHz at 0.9 V
    nearest = {}
    candidates = [code for code in measured if frequency.get((code, VTUNE_MID))]
    for target in F_NEAREST:
        if candidates:
            nearest[target] = min(candidates, key=lambda code: abs(frequency[(code, VTUNE_MID)] - target))

    def kv_per_volt(code):
        low, high = frequency.get((code, VTUNE_LOW)), frequency.get((code, VTUNE_HIGH))
        if not (low and high):
            return None
        return (high - low) / ((low + high) / 2) / (VTUNE_HIGH - VTUNE_LOW)

    print(f"f_low_mhz = {min(frequency.values()) / 1e6:.2f}")
    print(f"f_high_mhz = {max(frequency.values()) / 1e6:.2f}")
    print(f"overlap_min_pct = {least:.2f}")
    print(f"dead_band_ends = {len(dead)}")
    print(f"wrong_pulse_windows = {len(wrong)}")
    print(f"bands_measured = {len(measured)}")
    print(f"drift_max_ppm = {drifts[worst_drift] * 1e6:.0f}")
    if reaches:
        print(f"reach_min_pct = {min(reaches.values()):.2f}")
    for code in (0, BANDS - 1):
        if kv_per_volt(code) is not None:
            print(f"kv_per_volt_band{code} = {kv_per_volt(code):.3f}")
    for target, code in nearest.items():
        if kv_per_volt(code) is not None:
            print(f"kv_band_{target / 1e6:.0f} = {code}")
            print(f"kv_per_volt_{target / 1e6:.0f} = {kv_per_volt(code):.3f}")
    print(f"timing_missing_windows = {len(untimed)}")
    if worst:
        print(f"width_low_margin_ps = {worst['low'] * 1e12:.1f}")
        print(f"width_high_margin_ps = {worst['high'] * 1e12:.1f}")
        print(f"rearm_margin_ps = {worst['rearm'] * 1e12:.1f}")

if __name__ == "__main__":
    spice.run_bench(main)
