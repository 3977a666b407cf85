"""Quadrature bench: untrimmed LO phases with mismatch at 500 MHz"""


import measure
import ring_runs
import spice
import trim

TARGET = 500e6

# the trim code that the controller holds before its trim search
TRIM = 0
# LO0 cycles in each run, and the LO0 rise (from 0) that starts the cycle read
CYCLES = 3
READ_RISE = 2


def main():
    env = spice.corner()
    print(f"quadrature at {env['name']}, {trim.sample(env)}, trim {TRIM}", flush=True)

    def log(text):
        print(text, flush=True)

    # The band search's run of the band nearest 500 MHz gives the phases, from its third LO0 cycle and the period
    # after it. The first cycle runs a few percent slow from the idle state and the second still 0.5% slow, which
    # put up to 0.7 degrees of start-up into the phases (failure note on quadrature).
    band, run = ring_runs.find_band(env, env["dir"], TARGET, TRIM, log, cycles=CYCLES)
    lo0 = run.rises[0]
    if lo0.size < CYCLES + 1:
        raise measure.MeasureError(f"LO0 rose {lo0.size} times in band {band}, the phases need {CYCLES + 1}")
    period = run.period(skip=READ_RISE)
    errors = measure.quadrature_errors(run.rises, lo0[READ_RISE] - period / 8, lo0[READ_RISE] + period / 8)
    for row in errors:
        log("cycle errors " + ", ".join(f"LO{k + 1} {value:+.3f}" for k, value in enumerate(row)) + " degrees")

    # the ring's own share, from the rises of taps 0, 3, 6 and 9 in the same cycle
    taps = [run.tap_rises[3 * k] for k in range(4)]
    tap0 = taps[0][taps[0] < lo0[READ_RISE]]
    if not tap0.size:
        raise measure.MeasureError("tap 0 did not rise before the LO0 rise read")
    ring_errors = measure.quadrature_errors(taps, tap0[-1] - period / 8, tap0[-1] + period / 8)
    for row in ring_errors:
        log("ring errors " + ", ".join(f"tap {3 * (k + 1)} {value:+.3f}" for k, value in enumerate(row)) + " degrees")

    print(f"band = {band}")
    print(f"f_mhz = {1e-6 / period:.2f}")
    for k in range(3):
        print(f"lo{k + 1}_error_deg = {errors[:, k][abs(errors[:, k]).argmax()]:.3f}")
    for k in range(3):
        print(f"tap{3 * (k + 1)}_error_deg = {ring_errors[:, k][abs(ring_errors[:, k]).argmax()]:.3f}")
    print(f"ring_error_deg = {measure.worst_abs(ring_errors):.3f}")
    print(f"pulses = {run.pulses()}")
    print(f"error_deg = {measure.worst_abs(errors):.3f}")


if __name__ == "__main__":
    spice.run_bench(main)
