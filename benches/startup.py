"""Start-up bench: feedback mode, idle hold, release, then fire from a flip-flop."""

import sys

import numpy as np

import measure
import spice

BAND = 31
TRIM = 16
TAPS = [f"v(tap{k})" for k in range(12)]


def run_sequence(env, name, times, band=BAND):
    """Run one start-up sequence and count the pulses near its end."""
    folder = env["dir"] / name
    stop = times["t_arm"] + 40e-9
    text = spice.deck(
        f"Start-up, {name}",
        "\n".join([
            spice.body("startup.cir"),
            spice.code_sources("b", "band", band),
            spice.code_sources("t", "trim", TRIM),
            f".tran 20p {stop:.4g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata taps.dat " + " ".join(TAPS + ["v(fire)"]), "quit", ".endc",
        ]),
        {key: f"{value:.4g}" for key, value in times.items()},
        kit_cells=True,
    )
    spice.run(text, folder)
    wave = measure.read_wrdata(folder / "taps.dat")
    t = wave["time"]
    fire = measure.crossing_times(t, wave["v(fire)"], env["vdd"] / 2, "rise")
    if len(fire) != 1:
        raise measure.MeasureError(f"{name}: fire rose {len(fire)} times, expected once")

    # sample the taps over the last 8 ns
    instants = np.linspace(stop - 8e-9, stop - 0.1e-9, 80)
    counts = []
    for instant in instants:
        levels = [np.interp(instant, t, wave[tap]) for tap in TAPS]
        # every tap high counts as twelve pulses, a ring that is surely wrong
        if min(levels) > env["vdd"] / 2:
            counts.append(12)
        else:
            counts.append(measure.pulse_count(levels, env["vdd"] / 2))
    edges = measure.crossing_times(t, wave["v(tap0)"], env["vdd"] / 2, "rise")
    running = len(edges[edges > stop - 8e-9])
    print(f"{name}: fire at {fire[0] * 1e9:.2f} ns, tap 0 rose {running} times in the last 8 ns", flush=True)
    frequency = measure.mean_frequency(edges[edges > stop - 8e-9]) if running > 1 else 0.0
    return (max(counts) if running else 0), (1e12 / frequency if frequency else 0.0)


def main():
    env = spice.corner()
    held = {"t_fb_off": 8e-9, "t_idle_on": 5e-9, "t_idle_off": 10e-9, "t_arm": 11e-9}
    pulses, period = run_sequence(env, "sequence", held)
    print(f"pulses_band{BAND} = {pulses}")
    print(f"period_ps = {period:.3f}")

    # a fire held for the rest of the run at the fastest and slowest bands
    counts = {BAND: pulses}
    for band in (0, 63):
        counts[band], band_period = run_sequence(env, f"held_fire_band{band}", held, band)
        print(f"pulses_band{band} = {counts[band]}")
        print(f"period_band{band}_ps = {band_period:.3f}")

    # the row takes the band furthest from one pulse
    print(f"pulses = {max(counts.values(), key=lambda count: (abs(count - 1), count))}")

    # feedback released with no idle hold, the hazard the hold removes
    plain = {"t_fb_off": 8e-9, "t_idle_on": 60e-9, "t_idle_off": 70e-9, "t_arm": 11e-9}
    pulses, period = run_sequence(env, "without_hold", plain)
    print(f"pulses_without_hold = {pulses}")
    print(f"period_without_hold_ps = {period:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
