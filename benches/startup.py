"""Start-up bench: feedback mode, idle hold, release, then fire from a flip-flop, at three bands in one run."""

import os

import numpy as np

import measure
import spice

TRIM = 16
TAPS = [f"v(tap{k})" for k in range(12)]
PERIOD_REF = 20e-9
EDGE = 0.2e-9

# Each start holds idle, changes the band under the hold, releases, and arms the fire flip-flop, which fires on the
# next reference edge and then holds fire high. The pulses are counted over the last part of each start.
FB_OFF = 8e-9
FIRST_HOLD = (5e-9, 10e-9, 11e-9)
LATER_HOLD = (0.0, 2e-9, 3e-9)
RUN = {31: 16e-9, 0: 16e-9, 63: 36e-9}
COUNT = {31: 8e-9, 0: 8e-9, 63: 20e-9}


def pwl(points):
    """Piecewise-linear source from (time, level) steps with 0.2 ns edges."""
    text, level = [f"0 {points[0][1]}"], points[0][1]
    for time, after in points[1:]:
        if after != level:
            text += [f"{time:.5g} {level}", f"{time + EDGE:.5g} {after}"]
            level = after
    return "pwl(" + " ".join(text) + ")"


def schedule(bands, hold=True):
    """Times of each start: hold, release, arm, fire edge, end of the count window."""
    starts, time = [], 0.0
    for index, band in enumerate(bands):
        hold_on, release, arm = FIRST_HOLD if index == 0 else tuple(time + t for t in LATER_HOLD)
        fire = (np.floor(arm / PERIOD_REF) + 1) * PERIOD_REF
        end = fire + RUN[band]
        starts.append({"band": band, "hold": hold_on, "release": release, "arm": arm, "fire": fire, "end": end,
                       "count_from": end - COUNT[band]})
        time = end
    if not hold:
        starts[0]["hold"], starts[0]["release"] = None, None
    return starts


def run_starts(env, name, bands, hold=True):
    """Run the starts in one deck and count the pulses at the end of each."""
    starts = schedule(bands, hold)
    vdd = "{vdd}"
    idle = [(0.0, vdd)]
    arm = [(0.0, "0")]
    band_levels = [[(0.0, vdd if (bands[0] >> bit) & 1 else "0")] for bit in range(6)]
    for start in starts:
        if start["hold"] is not None:
            idle += [(start["hold"], "0"), (start["release"], vdd)]
        arm += [(start["hold"] if start["hold"] is not None else 0.0, "0"), (start["arm"], vdd)]
        for bit in range(6):
            level = vdd if (start["band"] >> bit) & 1 else "0"
            band_levels[bit].append(((start["hold"] or 0.0) + 0.5e-9, level))
    lines = [spice.body("startup.cir"),
             f"Vidle idle_src 0 {pwl(idle)}",
             f"Vfire_rst rst_src 0 {pwl(arm)}"]
    for bit in range(6):
        lines += [f"Vb{bit} band{bit}_src 0 {pwl(band_levels[bit])}", f"Rb{bit} band{bit}_src band{bit} 200"]
    stop = starts[-1]["end"]
    lines += [spice.code_sources("t", "trim", TRIM),
              f".save {' '.join(TAPS + ['v(fire)'])}",
              f".tran 20p {stop:.4g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata taps.dat " + " ".join(TAPS + ["v(fire)"]), "quit", ".endc"]
    folder = env["dir"] / name
    spice.run(spice.deck(f"Start-up, {name}", "\n".join(lines), {"t_fb_off": f"{FB_OFF:.4g}"}, kit_cells=True),
              folder)
    wave = measure.read_wrdata(folder / "taps.dat")
    t = wave["time"]
    half = env["vdd"] / 2
    fire = measure.crossing_times(t, wave["v(fire)"], half, "rise")
    if len(fire) != len(starts):
        raise measure.MeasureError(f"{name}: fire rose {len(fire)} times for {len(starts)} starts")

    results = []
    edges = measure.crossing_times(t, wave["v(tap0)"], half, "rise")
    for start, fired in zip(starts, fire):
        # sample the taps over the count window
        instants = np.linspace(start["count_from"], start["end"] - 0.1e-9, 80)
        counts = []
        for instant in instants:
            levels = [np.interp(instant, t, wave[tap]) for tap in TAPS]
            # every tap high counts as twelve pulses, a ring that is surely wrong
            counts.append(12 if min(levels) > half else measure.pulse_count(levels, half))
        inside = edges[(edges > start["count_from"]) & (edges <= start["end"])]
        period = 1e12 / measure.mean_frequency(inside) if len(inside) > 1 else 0.0
        pulses = max(counts) if len(inside) else 0
        print(f"{name}, band {start['band']}: fire at {fired * 1e9:.2f} ns, tap 0 rose {len(inside)} times in the "
              f"last {(start['end'] - start['count_from']) * 1e9:.0f} ns, {pulses} pulses", flush=True)
        results.append((pulses, period))
    return results


def main():
    env = spice.corner()

    # band 31, then a held fire at the fastest and slowest bands, each restarted under the idle hold
    bands = [31, 0, 63]
    results = run_starts(env, "sequence", bands)
    for band, (pulses, period) in zip(bands, results):
        print(f"pulses_band{band} = {pulses}")
        print(f"period_band{band}_ps = {period:.3f}")

    # the row takes the band furthest from one pulse
    counts = [pulses for pulses, _ in results]
    print(f"pulses = {max(counts, key=lambda count: (abs(count - 1), count))}")

    # The hazard that the hold removes is shown on request, since it costs a run: feedback released with no hold.
    if os.environ.get("STARTUP_WITHOUT_HOLD"):
        (pulses, period), = run_starts(env, "without_hold", [31], hold=False)
        print(f"pulses_without_hold = {pulses}")
        print(f"period_without_hold_ps = {period:.3f}")


if __name__ == "__main__":
    spice.run_bench(main)
