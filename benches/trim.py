"""Trim bench: the controller's trim search at 400 and 650 MHz, then all four LO gaps"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import lo_timing
import measure
import ring_runs
import spice
import trim_rules

TARGETS = (400e6, 650e6)
# two ngspice at a time; TRIM_WORKERS=1 runs one, for CPU comparisons beside another bench
WORKERS = int(os.environ.get("TRIM_WORKERS") or 2)

# LO0 rises before the gap_short window, and LO0 cycles in it. The gaps are read in the two LO0 cycles before the
# last rise. In ring runs at 650 MHz at ss_hot (schematic) the gaps of the second cycle after fire still sat up to
# 0.45 ps below those of later cycles, and those of the third and fourth within 0.3 ps of cycles 5 to 10.
SETTLE_RISES = 4
OBSERVE_CYCLES = 1

# largest frequency error of the final code's run; a run further off is repeated on the corrected vtune
FINAL_TOLERANCE = 3e-3

# Whether the windows use KLU and let ngspice bypass devices whose inputs did not move. In a session a window's vtune
# comes from ngspice's alter, which can round the value one unit in the last place away from the deck's parameter;
# at 400 MHz at ff_cold, where the gaps change by up to 3.4 ps from one cycle to the next, that moved the 400 MHz
# gaps by up to 1.4 ps and the row's figures by at most 0.07 ps with KLU and 0.66 ps without it (trim bench at
# ff_cold against the bench before, schematic). With bypass the trim 48 window at 400 MHz at tt saw no short where
# it had one, and the final gaps moved by up to 1.6 ps (trim bench at tt, schematic), so bypass stays off.
KLU = True
BYPASS = False


def sample(env):
    """Which chip a run simulates: the nominal one, or a mismatch sample by its seed."""
    mismatch = "MC_MM_SWITCH=1" in Path(env["header"]).read_text().replace(" ", "")
    return f"mismatch seed {env['seed']}" if mismatch else "nominal"


def logger(prefix):
    def log(text):
        print(f"{prefix}: {text}", flush=True)
    return log


def window(env, folder, band, code, vtune, period, temp=None, session=None):
    """One trim window: a short run at one code, gap_short seen or not, and the gaps of its last cycles.

    The gap_short window opens half a period after LO0's fourth rise, when every arbiter has decided on a cycle
    after the second, and closes at the run's end, LO2's rise a whole cycle later. The gaps are those of the
    cycles that these decisions judged, the third and fourth, and the drift is the largest change of a gap from
    the first of them to the second. A session (trim_session) runs it in place of a deck of its own, at the
    session's temperature.
    """
    if session is None:
        run = ring_runs.lo_run(env, folder, band, code, vtune, period, SETTLE_RISES + OBSERVE_CYCLES, gap=True,
                               temp=temp, lo2_rises=SETTLE_RISES + OBSERVE_CYCLES)
    else:
        run = session.lo_run(folder.name, band, code, vtune, period, SETTLE_RISES + OBSERVE_CYCLES,
                             lo2_rises=SETTLE_RISES + OBSERVE_CYCLES)
    lo0 = run.rises[0]
    if lo0.size < SETTLE_RISES + OBSERVE_CYCLES:
        raise measure.MeasureError(f"{folder.name}: LO0 rose {lo0.size} times, the window needs "
                                   f"{SETTLE_RISES + OBSERVE_CYCLES}")
    # the period of the cycles read, past the slow first cycles
    period = run.period(skip=SETTLE_RISES - 2)
    time = run.wave["time"]
    start = lo0[SETTLE_RISES - 1] + period / 2
    short = measure.seen_high(time, run.wave["v(gap_short)"], env["vdd"] / 2, start, time[-1])
    gaps = measure.lo_gaps(run.rises, run.falls, lo0[SETTLE_RISES - 2] - period / 8,
                           lo0[SETTLE_RISES + OBSERVE_CYCLES - 1] - period / 8)
    return {"short": short, "gaps": gaps, "period": period, "vtune": vtune, "pulses": run.pulses(),
            "drift": gap_drift(gaps)}


def gap_drift(gaps):
    """Largest change of any of the four gaps from one cycle to the next, signed as the later less the earlier."""
    try:
        gaps = np.asarray(gaps, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"the gap drift needs gaps as numbers, got {gaps!r}") from None
    if gaps.ndim != 2 or gaps.shape[0] < 2 or gaps.shape[1] != 4 or not np.all(np.isfinite(gaps)):
        raise measure.MeasureError(f"the gap drift needs finite gaps of at least two cycles, got shape {gaps.shape}")
    changes = np.diff(gaps, axis=0).ravel()
    return float(changes[np.argmax(np.abs(changes))])


def gap_text(gaps):
    worst = gaps.min(axis=0) * 1e12
    return ", ".join(f"LO{k}-LO{(k + 1) % 4} {worst[k]:.1f}" for k in range(4)) + " ps"


def place(env, folder, target, log, temp=None, session=None):
    """Band nearest the target at mid vtune and trim 0, as in the band search, and that band's tuning model.

    The model starts from the band's run and a typical fine-tune gain; every window's run corrects it, and the
    final window must lie within FINAL_TOLERANCE of the target.
    """
    band, run = ring_runs.find_band(env, folder, target, 0, log, temp=temp, session=session)
    return band, ring_runs.Tuning(-np.log(run.period()), ring_runs.GAIN_GUESS)


def search(env, folder, band, tuning, target, log, temp=None, session=None):
    """The controller's successive trim search, one short run a step, with vtune holding the target frequency."""
    windows = {}

    def short_at(code, name=""):
        vtune = tuning.vtune(target)
        result = window(env, folder / f"trim{code:02d}{name}", band, code, vtune, 1 / target, temp=temp,
                        session=session)
        tuning.correct(vtune, result["period"])
        windows[code] = result
        log(f"trim {code} at {1e-6 / result['period']:.2f} MHz (vtune {vtune:.3f} V): gap_short "
            f"{'seen' if result['short'] else 'not seen'}, {gap_text(result['gaps'])}, drift "
            f"{result['drift'] * 1e12:+.2f} ps")
        return result["short"]

    code, steps = trim_rules.successive_trim(short_at)
    if code not in windows:
        short_at(code)
    elif abs(windows[code]["period"] * target - 1) > FINAL_TOLERANCE:
        log(f"trim {code} ran {(1 / windows[code]['period'] / target - 1) * 100:+.2f}% off, so it runs again")
        short_at(code, "_again")
    return code, steps, windows


def trim_session(env, folder, band, temp=None):
    """One ngspice session for a frequency's trim windows, whose runs end with its autostop."""
    return ring_runs.Session(env, folder, band, 0, gap=True, temp=temp, autostop=(2, SETTLE_RISES + OBSERVE_CYCLES),
                             klu=KLU, bypass=BYPASS)


def trim_at(env, target):
    """Place the ring at one frequency and run the trim search there, its windows in one ngspice session."""
    name = f"{target / 1e6:.0f}"
    log = logger(f"{name} MHz")
    folder = env["dir"] / f"f{name}"
    # The band search's runs carry no gap detector, so they keep decks of their own.
    band, tuning = place(env, folder, target, log)
    with trim_session(env, folder / "runs", band) as session:
        code, steps, windows = search(env, folder, band, tuning, target, log, session=session)
    final = windows[code]
    title = (f"Trim search at {env['name']}, {sample(env)}, band {band}, {1e-6 / final['period']:.2f} MHz, "
             f"final code {code}, transistors (trim bench)")
    trim_rules.write_sequence(env["dir"] / f"trim_sequence_{name}.txt", title, steps)
    log(f"final trim {code}: {gap_text(final['gaps'])}")
    codes = sorted(windows)
    step = lo_timing.trim_step(codes, [windows[c]["gaps"] for c in codes])
    log(f"trim step {step * 1e12:.2f} ps a code over codes {codes[0]} to {codes[-1]}")
    return {"name": name, "band": band, "code": code, "final": final, "steps": steps, "step": step,
            "pulses": [windows[c]["pulses"] for c in codes]}


def main():
    env = spice.corner()
    print(f"trim at {env['name']}, {sample(env)}: search at {', '.join(f'{t / 1e6:.0f}' for t in TARGETS)} MHz",
          flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda target: trim_at(env, target), TARGETS))

    # every gap of every pair, both frequencies
    for result in results:
        gaps = result["final"]["gaps"] * 1e12
        name = result["name"]
        print(f"band_{name} = {result['band']}")
        print(f"vtune_{name}_v = {result['final']['vtune']:.4f}")
        print(f"f_{name}_mhz = {1e-6 / result['final']['period']:.2f}")
        print(f"trim_code_{name} = {result['code']}")
        print(f"gap_short_final_{name} = {int(result['final']['short'])}")
        print(f"trim_step_{name}_ps = {result['step'] * 1e12:.3f}")
        print(f"pulses_{name} = {max(result['pulses'])}")
        print(f"gap_drift_{name}_ps = {result['final']['drift'] * 1e12:.2f}")
        for k in range(4):
            print(f"gap{k}{(k + 1) % 4}_{name}_min_ps = {gaps[:, k].min():.2f}")
            print(f"gap{k}{(k + 1) % 4}_{name}_max_ps = {gaps[:, k].max():.2f}")
        print(f"gap_min_{name}_ps = {gaps.min():.2f}")
        print(f"gap_max_{name}_ps = {gaps.max():.2f}")
    every = np.concatenate([result["final"]["gaps"].ravel() for result in results]) * 1e12
    print(f"gap_min_ps = {every.min():.2f}")
    print(f"gap_max_ps = {every.max():.2f}")
    print(f"trim_step_ps = {max(result['step'] for result in results) * 1e12:.3f}")


if __name__ == "__main__":
    spice.run_bench(main)
