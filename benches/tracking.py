"""Trim tracking bench: trimmed at the corner's temperature, then held and tracked at 85 C"""

import os
from concurrent.futures import ThreadPoolExecutor


import measure
import spice
import trim
import trim_rules

HOT = 85
WINDOWS = 20


def track_at(env, target):
    """Trim at one frequency, then heat the same chip, hold the trim and apply the tracking rule."""
    name = f"{target / 1e6:.0f}"
    log = trim.logger(f"{name} MHz")
    folder = env["dir"] / f"f{name}"

    # trim search at the corner's own temperature
    band, tuning = trim.place(env, folder / "trimmed", target, log)
    code, steps, _ = trim.search(env, folder / "trimmed", band, tuning, target, log)
    log(f"trimmed to code {code} at {env['temp']:g} C")

    # The loop holds the frequency, so the ring is placed again at 85 C.
    log(f"heated to {HOT} C, trim held at {code}")
    hot_band, hot_tuning = trim.place(env, folder / "hot", target, log, temp=HOT)
    windows = {}

    def short_at(trial):
        if trial not in windows:
            vtune = hot_tuning.vtune(target)
            windows[trial] = trim.window(env, folder / "hot" / f"trim{trial:02d}", hot_band, trial, vtune,
                                         1 / target, temp=HOT)
            hot_tuning.correct(vtune, windows[trial]["period"])
        result = windows[trial]
        log(f"{HOT} C, trim {trial} at {1e-6 / result['period']:.2f} MHz: gap_short "
            f"{'seen' if result['short'] else 'not seen'}, {trim.gap_text(result['gaps'])}")
        return result["short"]

    tracked, ending, track_steps = trim_rules.tracking(code, short_at, WINDOWS)
    log(f"tracking {ending} at code {tracked} after {len(track_steps)} windows")

    # The rule holds the code below the one that called short, so only that code's gaps count.
    visited = [tracked]
    for trial in visited:
        short_at(trial)
    title = (f"Trim tracking at {HOT} C from code {code}, {env['name']}, {trim.sample(env)}, band {hot_band}, "
             f"transistors (tracking bench)")
    trim_rules.write_sequence(env["dir"] / f"tracking_sequence_{name}.txt", title, track_steps)
    trim_rules.write_sequence(env["dir"] / f"trim_sequence_{name}.txt",
                              f"Trim search at {env['temp']:g} C, {env['name']}, band {band} (tracking bench)", steps)
    return {
        "name": name, "code": code, "band": band, "hot_band": hot_band, "hot_vtune": windows[code]["vtune"],
        "held": windows[code]["gaps"], "tracked": tracked, "settled": int(ending == "settled"),
        "tracked_gaps": [windows[trial]["gaps"] for trial in visited],
        "hot_f": 1 / windows[code]["period"],
    }


def main():
    env = spice.corner()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise spice.SimulationError("not run by signoff, missing SIGNOFF_TEMP")
    env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    print(f"tracking at {env['name']}: trim at {env['temp']:g} C, then {HOT} C", flush=True)
    with ThreadPoolExecutor(trim.WORKERS) as pool:
        results = list(pool.map(lambda target: track_at(env, target), trim.TARGETS))

    for result in results:
        name = result["name"]
        held = result["held"] * 1e12
        low, high = measure.gap_extremes(result["tracked_gaps"])
        print(f"trim_code_{name} = {result['code']}")
        print(f"band_{name} = {result['band']}")
        print(f"hot_band_{name} = {result['hot_band']}")
        print(f"hot_vtune_{name}_v = {result['hot_vtune']:.4f}")
        print(f"hot_f_{name}_mhz = {result['hot_f'] / 1e6:.2f}")
        print(f"held_gap_min_{name}_ps = {held.min():.2f}")
        print(f"held_gap_max_{name}_ps = {held.max():.2f}")
        print(f"tracked_code_{name} = {result['tracked']}")
        print(f"tracking_settled_{name} = {result['settled']}")
        print(f"tracked_gap_min_{name}_ps = {low * 1e12:.2f}")
        print(f"tracked_gap_max_{name}_ps = {high * 1e12:.2f}")
    held_low, held_high = measure.gap_extremes([result["held"] for result in results])
    low, high = measure.gap_extremes([gaps for result in results for gaps in result["tracked_gaps"]])
    print(f"held_gap_min_ps = {held_low * 1e12:.2f}")
    print(f"held_gap_max_ps = {held_high * 1e12:.2f}")
    print(f"gap_min_ps = {low * 1e12:.2f}")
    print(f"gap_max_ps = {high * 1e12:.2f}")


if __name__ == "__main__":
    spice.run_bench(main)
