"""Tuning bench: every band at both ends of the fine-tune range."""

import sys
from concurrent.futures import ThreadPoolExecutor

import measure
import spice

VTUNE_ENDS = (0.5, 1.3)
TRIM = 16
CYCLES = 6
WORKERS = 3


def frequency(code, vtune, env):
    """Ring frequency at one band code and vtune, from LO0's edges."""
    folder = env["dir"] / f"band{code:02d}_{vtune:.1f}"
    guess = 300e6 + 9e6 * (63 - code)
    step = 1 / guess / 50

    # long enough for the slow corner, which runs at about 0.6 of the guess
    stop = 3e-9 + (CYCLES + 3) / (0.55 * guess)
    text = spice.deck(
        f"Tuning, band {code}, vtune {vtune}",
        "\n".join([
            spice.body("ring.cir"),
            spice.code_sources("b", "band", code),
            spice.code_sources("t", "trim", TRIM),
            f".tran {step:.3g} {stop:.4g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata lo.dat v(lo0)", "quit", ".endc",
        ]),
        {"vtune_v": vtune, "t_release": "1n", "t_fire": "2n"},
    )
    spice.run(text, folder)
    wave = measure.read_wrdata(folder / "lo.dat")
    edges = measure.crossing_times(wave["time"], wave["v(lo0)"], env["vdd"] / 2, "rise")
    if len(edges) < 6:
        return None
    return measure.mean_frequency(edges[3:])


def main():
    env = spice.corner()
    cases = [(code, vtune) for code in range(64) for vtune in VTUNE_ENDS]
    print(f"tuning at {env['name']}: {len(cases)} ring runs", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(cases, pool.map(lambda case: frequency(*case, env), cases)))

    dead = [case for case, f in results.items() if f is None]
    for code, vtune in dead:
        print(f"band {code} at vtune {vtune} V does not oscillate", flush=True)
    found = [f for f in results.values() if f is not None]
    if not found:
        raise SystemExit("no band oscillates")

    # overlap of each band with the next, slower one
    if dead:
        worst, least = dead[0][0], -100.0
        print("a band end that does not oscillate leaves a hole in the range", flush=True)
    else:
        low_ends = [results[(code, VTUNE_ENDS[0])] for code in range(64)]
        high_ends = [results[(code, VTUNE_ENDS[1])] for code in range(64)]
        worst, least = measure.least_overlap(low_ends, high_ends)
        print(f"least overlap between bands {worst} and {worst + 1}", flush=True)

    print(f"f_low_mhz = {min(found) / 1e6:.2f}")
    print(f"f_high_mhz = {max(found) / 1e6:.2f}")
    print(f"overlap_min_pct = {least:.2f}")
    print(f"dead_band_ends = {len(dead)}")
    for code in (0, 31, 63):
        low, high = results[(code, VTUNE_ENDS[0])], results[(code, VTUNE_ENDS[1])]
        if low and high:
            print(f"kv_per_volt_band{code} = {(high - low) / ((low + high) / 2) / (VTUNE_ENDS[1] - VTUNE_ENDS[0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
