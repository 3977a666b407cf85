"""Quadrature bench: untrimmed LO phases with mismatch at 500 MHz"""

import numpy as np

import measure
import ring_runs
import spice
import trim

TARGET = 500e6

# the trim code that the controller holds before its trim search
TRIM = 0
# The phases are the mean over READ LO0 cycles from the LO0 rise FROM (counted from 0), checked against the mean over
# the READ cycles after them. In ring runs at 500 MHz (schematic) the third cycle still sat up to 0.35 degree from
# the settled phases (tt, a mismatch sample), single cycles alternated by up to 0.15 degree with the time step, and
# the means over cycles 5 and 6 came within 0.04 degree of those over cycles 7 and 8 at tt and ss_hot.
READ = 2
FROM = 4
# A reading that drifts further into the next cycles is read again from a run twice as long, over twice the cycles.
SETTLED_DEGREES = 0.05
ATTEMPTS = ((FROM, READ), (2 * FROM, 2 * READ))
# At 100 steps a cycle the LO phases wandered by up to 0.15 degree between means over four cycles and sat up to
# 0.2 degree from those at 400 steps, while at 200 steps they came within 0.02 degree of 400 steps and settled
# (tt, a mismatch sample at band 32, schematic).
STEPS_PER_CYCLE = 200
# Whether the read runs let ngspice bypass devices whose inputs did not move. That took 5% off samples 1 to 3 at tt
# (113.2 against 118.8 CPU-seconds, side by side) but moved an LO phase by up to 0.028 degree (sample 1, LO2) against
# the 0.02 degree that the step allows, so it stays off (quadrature bench at tt, schematic).
READ_BYPASS = False


def settled_errors(rises, first, count):
    """Mean phase errors over count LO0 cycles from rise number first, and over the count cycles after them.

    rises holds the rising edges of the reference phase and of the three others (measure.quadrature_errors).
    Returns the mean errors read, the next mean errors and their largest change (next less read, signed).
    """
    first, count = int(first), measure._whole_count(count, "cycles")
    reference = measure._increasing(rises[0], "reference rises", 2)
    if first < 0 or first + 2 * count >= reference.size:
        raise measure.MeasureError(f"{reference.size} reference rises hold no {2 * count} whole cycles from rise "
                                   f"{first}")
    period = (reference[first + 2 * count] - reference[first]) / (2 * count)
    errors = measure.quadrature_errors(rises, reference[first] - period / 8, reference[first + 2 * count] - period / 8)
    if errors.shape[0] != 2 * count:
        raise measure.MeasureError(f"{errors.shape[0]} cycles read where {2 * count} were expected")
    read, following = errors[:count].mean(axis=0), errors[count:].mean(axis=0)
    change = following - read
    return {"read": read, "next": following, "drift": float(change[np.argmax(np.abs(change))])}


def read_end(search, rises):
    """A time just past LO1's rise number rises in a read run of the band of the search run: the read run's ring
    runs a little faster with its finer steps, and the pause comes a twentieth of a period after the estimate."""
    lo1 = search.rises[1]
    if not lo1.size:
        raise measure.MeasureError("LO1 did not rise in the band's search run")
    period = search.period()
    return float(lo1[0] + (rises - 1) * period + period / 20)


def read_phases(session, band, search, log):
    """The LO and ring phase errors from a read run of the band, read again from a longer run while they drift.

    search is the band's run from the band search. Returns the LO and ring readings, the run, and the first cycle
    and the count of cycles read.
    """
    session.bypass(READ_BYPASS)
    for attempt, (first, count) in enumerate(ATTEMPTS):
        cycles = first + 2 * count
        # The run stops a quarter period after the LO0 rise that ends the last cycle read.
        run = session.lo_run(f"read{attempt}", band, TRIM, ring_runs.VTUNE_MID, search.period(), cycles,
                             lo2_rises=cycles + 1, stop_phase=1, steps=STEPS_PER_CYCLE,
                             end=read_end(search, cycles + 1))
        lo0 = run.rises[0]
        if lo0.size < cycles + 1:
            raise measure.MeasureError(f"LO0 rose {lo0.size} times in band {band}, the phases need {cycles + 1}")
        lo = settled_errors(run.rises, first, count)

        # the ring's own share, from the rises of taps 0, 3, 6 and 9 from the tap 0 rise before the first LO0 rise read
        taps = [run.tap_rises[3 * k] for k in range(4)]
        before = np.flatnonzero(taps[0] < lo0[first])
        if not before.size:
            raise measure.MeasureError("tap 0 did not rise before the first LO0 rise read")
        ring = settled_errors(taps, int(before[-1]), count)
        log(f"LO0 cycles {first + 1} to {first + count}: errors "
            + ", ".join(f"LO{k + 1} {value:+.3f}" for k, value in enumerate(lo["read"]))
            + f" degrees, drift {lo['drift']:+.3f} into the next {count}; ring "
            + ", ".join(f"tap {3 * (k + 1)} {value:+.3f}" for k, value in enumerate(ring["read"]))
            + f" degrees, drift {ring['drift']:+.3f}")
        if max(abs(lo["drift"]), abs(ring["drift"])) <= SETTLED_DEGREES:
            return lo, ring, run, first, count
    raise measure.MeasureError(f"the phases drifted more than {SETTLED_DEGREES} degree into the next cycles in "
                               f"{len(ATTEMPTS)} runs")


def main():
    env = spice.corner()
    print(f"quadrature at {env['name']}, {trim.sample(env)}, trim {TRIM}", flush=True)

    def log(text):
        print(text, flush=True)

    # The band search's short runs choose the band, and one longer run of that band gives the phases, all in one
    # ngspice session.
    first_band = int(np.clip(round(ring_runs.guess_code(1 / TARGET, env["name"])), 0, 63))
    with ring_runs.Session(env, env["dir"] / "runs", first_band, TRIM) as session:
        band, search = ring_runs.find_band(env, env["dir"], TARGET, TRIM, log, session=session)
        lo, ring, run, first, count = read_phases(session, band, search, log)

    period = run.period(skip=first)
    print(f"band = {band}")
    print(f"f_mhz = {1e-6 / period:.2f}")
    for k in range(3):
        print(f"lo{k + 1}_error_deg = {lo['read'][k]:.3f}")
    for k in range(3):
        print(f"tap{3 * (k + 1)}_error_deg = {ring['read'][k]:.3f}")
    print(f"ring_error_deg = {measure.worst_abs(ring['read']):.3f}")
    print(f"read_from_cycle = {first + 1}")
    print(f"drift_deg = {lo['drift']:.3f}")
    print(f"ring_drift_deg = {ring['drift']:.3f}")
    print(f"pulses = {run.pulses()}")
    print(f"error_deg = {measure.worst_abs(lo['read']):.3f}")


if __name__ == "__main__":
    spice.run_bench(main)
