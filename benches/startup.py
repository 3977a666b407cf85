"""Start-up bench: feedback mode, idle hold, release, then fire from a flip-flop, over several starts in one run."""

import os

import numpy as np

import measure
import ring_runs
import ring_timing
import spice

TRIM = 16
TAPS = [f"v(tap{k})" for k in range(12)]
PERIOD_REF = 20e-9
EDGE = 0.2e-9
# ngspice may take steps up to this long while the ring is held idle, which fills most of the run. Against steps of
# 20 ps at most, the periods of bands 31 and 0 moved by 0.9% and 0.3% at ss_hot. Steps of up to 1 ns lost the launch
# at band 63 in a mismatch sample at ss_hot (failure note "Start-up bench with long idle steps") before the launch
# marks below held the steps short through each launch.
LONGEST_STEP = 1e-9
# The launch at band 63 lasts about a nanosecond, which steps of 0.25 ns lost in a mismatch sample at ff_cold (failure
# note "Start-up bench lost a slow launch to its long steps at ff_cold"), so a source with a corner every LAUNCH_STEP
# holds the steps that short for LAUNCH_TIME after each fire edge.
LAUNCH_STEP = 20e-12
LAUNCH_TIME = 3e-9
# After each corner ngspice takes a tenth of the time to the next corner and then doubles its step up to that corner,
# so corners every 50 ps give steps of 5, 10, 20 and 15 ps, all within LAUNCH_STEP. Corners every 20 ps gave steps
# of 2 to 8 ps, about 700 of the 5,958 time points at tt for each launch; with corners every 50 ps the run at tt took
# 4,200 time points (start-up bench at tt, schematic).
MARK_SPACING = 2.5 * LAUNCH_STEP
# The marks sit off the other sources' corners, since two corners closer than ngspice's least step gave two output
# rows at one time.
LAUNCH_OFFSET = 7.3e-12

# The first start leaves feedback mode under the idle hold at these times (fb off at FB_OFF).
FB_OFF = 8e-9
FIRST = {"hold": 5e-9, "set": 5.5e-9, "release": 10e-9, "fb_off": FB_OFF}

# The controller's band change (sequencer state Hold): idle one cycle before the new band, released two cycles
# after it. Its longest hold, on a restart: two cycles of idle with feedback, then idle alone with the band set one
# cycle after feedback ends and released seven cycles after the band. The four cycles of feedback mode before that
# are left out, since feedback mode alone does not stop a running pulse and would only add run time.
SHORTEST = {"hold": 0.0, "set": PERIOD_REF, "release": 3 * PERIOD_REF}
LONGEST = {"fb": 0.0, "hold": 0.0, "fb_off": 2 * PERIOD_REF, "set": 3 * PERIOD_REF, "release": 10 * PERIOD_REF}

# Each start runs this long after its fire edge and counts the pulses over the last part, at least one revolution
# after more than one at ss_hot. Other corners scale both with ring_runs' period guess.
RUN = {0: 6e-9, 63: 18e-9}
COUNT = {0: 3e-9, 63: 8e-9}
SLOWEST = "ss_hot"

# name, band and hold of each start: band 0 from feedback mode, then band changes between the end bands, fast to
# slow and back, under the controller's shortest and longest holds (finding L6), each with a held fire
STARTS = [
    ("band0_from_feedback", 0, FIRST),
    ("l6_fast_to_slow_shortest", 63, SHORTEST), ("l6_slow_to_fast_shortest", 0, SHORTEST),
    ("l6_fast_to_slow_longest", 63, LONGEST), ("l6_slow_to_fast_longest", 0, LONGEST),
]


def pwl(points):
    """Piecewise-linear source from (time, level) steps with 0.2 ns edges."""
    text, level = [f"0 {points[0][1]}"], points[0][1]
    for time, after in points[1:]:
        if after != level:
            text += [f"{time:.5g} {level}", f"{time + EDGE:.5g} {after}"]
            level = after
    return "pwl(" + " ".join(text) + ")"


def schedule(starts, hold=True, corner=SLOWEST):
    """Times of each start: feedback, hold, band set, release, arm, fire edge and the count window.

    A later start begins where the one before ends, and fire rises on the first reference edge after the release.
    """
    if corner not in ring_runs.GUESS:
        raise measure.MeasureError(f"no period guess for corner {corner}")
    timed, time = [], 0.0
    for index, (name, band, plan) in enumerate(starts):
        if band not in RUN:
            raise measure.MeasureError(f"start {name}: no run length for band {band}")
        scale = ring_runs.guess_period(band, corner) / ring_runs.guess_period(band, SLOWEST)
        origin = 0.0 if index == 0 else time
        start = {key: origin + value for key, value in plan.items()}
        start.update(name=name, band=band, arm=start["release"] + 1e-9)
        start["fire"] = (np.floor(start["arm"] / PERIOD_REF) + 1) * PERIOD_REF
        start["end"] = start["fire"] + scale * RUN[band]
        start["count_from"] = start["end"] - scale * COUNT[band]
        timed.append(start)
        time = start["end"]
    if not hold:
        timed[0]["hold"], timed[0]["release"] = None, None
    return timed


def sources(starts, vdd="{vdd}"):
    """Source lines for feedback, idle, the fire flip-flop's reset and the band bits."""
    fb, idle, arm = [(0.0, vdd)], [(0.0, vdd)], [(0.0, "0")]
    band = [[(0.0, vdd if (starts[0]["band"] >> bit) & 1 else "0")] for bit in range(6)]
    for start in starts:
        if "fb" in start:
            fb.append((start["fb"], vdd))
        if "fb_off" in start:
            fb.append((start["fb_off"], "0"))
        if start["hold"] is not None:
            idle += [(start["hold"], "0"), (start["release"], vdd)]
        # fire falls when the controller leaves the running states
        arm += [(start.get("fb", start["hold"] or 0.0), "0"), (start["arm"], vdd)]
        for bit in range(6):
            band[bit].append((start["set"], vdd if (start["band"] >> bit) & 1 else "0"))
    fb_b = [(time, "0" if level == vdd else vdd) for time, level in fb]
    lines = [f"Vfb fb_src 0 {pwl(fb)}", f"Vfbb fb_b_src 0 {pwl(fb_b)}", f"Vidle idle_src 0 {pwl(idle)}",
             f"Vfire_rst rst_src 0 {pwl(arm)}"]
    for bit in range(6):
        lines += [f"Vb{bit} band{bit}_src 0 {pwl(band[bit])}", f"Rb{bit} band{bit}_src band{bit} 200"]
    return lines


def launch_marks(starts):
    """Source whose corners fall every MARK_SPACING over LAUNCH_TIME after each fire edge, so that ngspice's steps
    there stay within LAUNCH_STEP."""
    points = ["0 0"]
    for start in starts:
        count = int(round(LAUNCH_TIME / MARK_SPACING))
        first = start["fire"] + LAUNCH_OFFSET
        points += [f"{first + k * MARK_SPACING:.9g} {1e-3 * (k % 2):g}" for k in range(count + 1)]
        points.append(f"{first + LAUNCH_TIME + MARK_SPACING:.9g} 0")
    return [f"Vlaunch launch_marks 0 pwl({' '.join(points)})", "Rlaunch launch_marks 0 1meg"]


def run_starts(env, name, starts, hold=True):
    """Run the starts in one deck and count the pulses at the end of each."""
    timed = schedule(starts, hold, env["name"])
    lines = [spice.body("startup.cir"), *sources(timed), *launch_marks(timed)]
    stop = timed[-1]["end"]
    lines += [spice.code_sources("t", "trim", TRIM),
              f".save {' '.join(TAPS + ['v(fire)'])}",
              # KLU and bypassing devices whose inputs did not move took 36% off a run at tt with the same pulse
              # counts and periods within 0.1% (a copy of the bench's deck at tt, side by side, schematic)
              ".options klu bypass=1",
              f".tran 20p {stop:.4g} 0 {LONGEST_STEP:.4g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata taps.dat " + " ".join(TAPS + ["v(fire)"]), "quit", ".endc"]
    folder = env["dir"] / name
    spice.run(spice.deck(f"Start-up, {name}", "\n".join(lines), kit_cells=True), folder)
    wave = measure.read_wrdata(folder / "taps.dat")
    t = wave["time"]
    half = env["vdd"] / 2
    fire = measure.crossing_times(t, wave["v(fire)"], half, "rise")
    if len(fire) != len(timed):
        raise measure.MeasureError(f"{name}: fire rose {len(fire)} times for {len(timed)} starts")

    results = []
    edges = [measure.crossing_times(t, wave[tap], half, "rise") for tap in TAPS]
    for start, fired in zip(timed, fire):
        if abs(fired - start["fire"]) > 2e-9:
            raise measure.MeasureError(f"{name}, {start['name']}: fire rose at {fired * 1e9:.2f} ns, expected near "
                                       f"{start['fire'] * 1e9:.2f} ns")

        # sample the taps over the count window
        instants = np.linspace(start["count_from"], start["end"] - 0.1e-9, 80)
        counts = []
        for instant in instants:
            levels = [np.interp(instant, t, wave[tap]) for tap in TAPS]
            # every tap high counts as twelve pulses, a ring that is surely wrong
            counts.append(12 if min(levels) > half else measure.pulse_count(levels, half))
        rises = sum(int(np.count_nonzero((tap >= start["count_from"]) & (tap < start["end"]))) for tap in edges)
        pulses = max(counts) if rises else 0
        period = 1e12 * ring_timing.single_pulse_period(edges, start["count_from"], start["end"]) if pulses == 1 else 0.0
        settling = ""
        revolutions = last_revolutions(edges, fired, start["end"]) if pulses == 1 else None
        if revolutions:
            last, before, count = revolutions
            settling = (f", period {period:.1f} ps over the last {(start['end'] - start['count_from']) / before:.1f} of "
                        f"{count} revolutions after fire, last revolution {1e6 * (last / before - 1):+.0f} ppm from "
                        f"the one before")
        elif pulses == 1:
            settling = f", period {period:.1f} ps within the first two revolutions after fire"
        print(f"{name}, {start['name']} (band {start['band']}): fire at {fired * 1e9:.2f} ns, the taps rose "
              f"{rises} times in the last {(start['end'] - start['count_from']) * 1e9:.0f} ns, {pulses} pulses"
              + settling, flush=True)
        results.append((pulses, period))
    return results


def last_revolutions(tap_rises, fired, end):
    """Mean period of the last whole revolution before end and of the one before, over the taps that rose three
    times or more after fired, and the most whole revolutions a tap made. None where no tap rose three times."""
    last, before, counts = [], [], []
    for edges in tap_rises:
        edges = measure._increasing(edges, "tap rises", 0)
        edges = edges[(edges >= fired) & (edges < end)]
        counts.append(edges.size - 1)
        if edges.size >= 3:
            last.append(edges[-1] - edges[-2])
            before.append(edges[-2] - edges[-3])
    if not last:
        return None
    return float(np.mean(last)), float(np.mean(before)), max(counts)


def main():
    env = spice.corner()
    results = run_starts(env, "sequence", STARTS)
    for (case, band, _), (pulses, period) in zip(STARTS, results):
        print(f"pulses_{case} = {pulses}")
        if pulses == 1:
            print(f"period_{case}_ps = {period:.3f}")

    # the row takes the start furthest from one pulse
    counts = [pulses for pulses, _ in results]
    print(f"pulses = {max(counts, key=lambda count: (abs(count - 1), count))}")

    # The hazard that the hold removes is shown on request, since it costs a run: feedback released with no hold.
    if os.environ.get("STARTUP_WITHOUT_HOLD"):
        (pulses, period), = run_starts(env, "without_hold", STARTS[:1], hold=False)
        print(f"pulses_without_hold = {pulses}")
        if pulses == 1:
            print(f"period_without_hold_ps = {period:.3f}")


if __name__ == "__main__":
    spice.run_bench(main)
