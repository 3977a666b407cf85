"""Tuning bench: every band at both ends of the fine-tune range."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import spice

VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.5, 0.9, 1.3
TRIM = 32
BANDS = 64
WORKERS = 4
T_FIRE = 2e-9
T_FIRST = 3.5e-9
EDGE = 0.1e-9
F_LOW, F_HIGH = 400e6, 650e6
TAPS = [f"v(tap{k})" for k in range(12)]
VTUNE_LINE = "Vtune vtune_src 0 {vtune_v}"

# Windows are sized from a predicted period. A slower ring than predicted only costs a rerun.
MARGIN = 1.15
SLOW_AT = {VTUNE_LOW: 1.2, VTUNE_MID: 1.05, VTUNE_HIGH: 1.0}


def pwl(times, levels):
    """Piecewise-linear source text that steps to each level at each time."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [f"{time:.5g} {before}", f"{time + EDGE:.5g} {after}"]
    return "pwl(" + " ".join(points) + ")"


def schedule_deck(settings, windows, name, vdd):
    """One ring run that steps band and vtune through the settings."""
    starts = [window[0] for window in windows]
    starts[0] = 0.0
    lines = [spice.body("ring.cir").replace(VTUNE_LINE, "Vtune vtune_src 0 " + pwl(starts, [v for _, v in settings]))]
    if VTUNE_LINE not in spice.body("ring.cir"):
        raise measure.MeasureError("ring.cir no longer holds the vtune source that this bench steps")
    for bit in range(6):
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for code, _ in settings]
        lines.append(f"Vb{bit} band{bit}_src 0 {pwl(starts, levels)}")
        lines.append(f"Rb{bit} band{bit}_src band{bit} 200")
    lines.append(spice.code_sources("t", "trim", TRIM))
    stop = windows[-1][1]
    lines += [
        f".save {' '.join(TAPS)}",
        ".options klu",
        f".tran 20p {stop:.5g}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata taps.dat " + " ".join(TAPS), "quit", ".endc",
    ]
    return spice.deck(f"Tuning, {name}", "\n".join(lines), {"vtune_v": 0.9, "t_release": "1n", "t_fire": f"{T_FIRE:.3g}"})


def run_settings(env, name, settings, periods):
    """Step through settings in one run, each for a settle and one whole cycle; return periods found."""
    windows, time, previous = [], T_FIRST, None
    for (code, vtune), period in zip(settings, periods):
        settle = 1.1 * period if previous is None or previous[0] != code else 0.3 * period + 0.2e-9
        length = settle + 1.1 * period + 0.1e-9
        windows.append((time, time + length, settle))
        time += length
        previous = (code, vtune)
    folder = env["dir"] / name
    spice.run(schedule_deck(settings, windows, name, env["vdd"]), folder)
    wave = measure.read_wrdata(folder / "taps.dat")
    edges = [measure.crossing_times(wave["time"], wave[tap], env["vdd"] / 2, "rise") for tap in TAPS]
    found = {}
    for setting, (start, stop, settle) in zip(settings, windows):
        try:
            found[setting] = measure.window_period(edges, start + settle, stop)
        except measure.MeasureError:
            found[setting] = None
    return found


def predict(probe):
    """Period as a straight line in band code between the probed ends, at vtune 0.9 V."""
    low, high = probe[(0, VTUNE_MID)], probe[(BANDS - 1, VTUNE_MID)]
    return lambda code, vtune: MARGIN * SLOW_AT[vtune] * (low + (high - low) * code / (BANDS - 1))


def main():
    env = spice.corner()
    print(f"tuning at {env['name']}: probing bands 0 and {BANDS - 1}", flush=True)

    # probe both ends of the bank with long windows
    probe = run_settings(env, "probe", [(0, VTUNE_MID), (BANDS - 1, VTUNE_MID)], [4e-9, 10e-9])
    if None in probe.values():
        raise measure.MeasureError(f"the ring does not run at both ends of the bank: {probe}")
    period = predict(probe)
    print(f"band 0 runs at {1e-6 / probe[(0, VTUNE_MID)]:.1f} MHz, band {BANDS - 1} at "
          f"{1e-6 / probe[(BANDS - 1, VTUNE_MID)]:.1f} MHz", flush=True)

    # every band at both vtune ends, and at 0.9 V where it may serve 400 to 650 MHz
    groups = []
    for worker in range(WORKERS):
        settings = []
        for code in range(worker, BANDS, WORKERS):
            settings += [(code, VTUNE_LOW), (code, VTUNE_HIGH)]
            if 0.7 * F_LOW < 1 / period(code, VTUNE_MID) * MARGIN and 1 / period(code, VTUNE_MID) < 1.4 * F_HIGH:
                settings.append((code, VTUNE_MID))
        groups.append(settings)
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = pool.map(lambda pair: run_settings(env, f"bands{pair[0]}", pair[1], [period(*s) for s in pair[1]]),
                         enumerate(groups))
        results = {key: value for part in parts for key, value in part.items()}

    # rerun what a window missed, with windows twice as long
    missed = [setting for setting, value in results.items() if value is None]
    if missed:
        print(f"{len(missed)} settings missed their window, rerunning them", flush=True)
        results.update(run_settings(env, "rerun", missed, [2 * period(*s) for s in missed]))
    frequency = {setting: 1 / value for setting, value in results.items() if value}
    dead = sorted(setting for setting, value in results.items() if not value)
    for code, vtune in dead:
        print(f"band {code} at vtune {vtune} V gave no whole cycle", flush=True)
    if not frequency:
        raise measure.MeasureError("no band oscillates")

    # overlap of each band with the next, slower one
    ends = [(frequency.get((code, VTUNE_LOW)), frequency.get((code, VTUNE_HIGH))) for code in range(BANDS)]
    if any(low is None or high is None for low, high in ends):
        worst, least = -1, -100.0
        print("a band end without a figure leaves a hole in the range", flush=True)
    else:
        worst, least = measure.least_overlap([low for low, _ in ends], [high for _, high in ends])
        print(f"least overlap between bands {worst} and {worst + 1}", flush=True)

    # fine-tune reach around 0.9 V on every band that can serve the range
    reaches = {}
    for code in range(BANDS):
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
                 frequency.get((code, VTUNE_HIGH), 0)] for code in range(BANDS)],
               header="band f_0.5V f_0.9V f_1.3V")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"f_low_mhz = {min(frequency.values()) / 1e6:.2f}")
    print(f"f_high_mhz = {max(frequency.values()) / 1e6:.2f}")
    print(f"overlap_min_pct = {least:.2f}")
    print(f"dead_band_ends = {len(dead)}")
    if reaches:
        print(f"reach_min_pct = {min(reaches.values()):.2f}")
    for code in (0, 31, 63):
        low, high = frequency.get((code, VTUNE_LOW)), frequency.get((code, VTUNE_HIGH))
        if low and high:
            print(f"kv_per_volt_band{code} = {(high - low) / ((low + high) / 2) / (VTUNE_HIGH - VTUNE_LOW):.3f}")
    print(f"cpu_time_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
