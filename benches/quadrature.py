"""Quadrature bench: untrimmed LO phases with mismatch at 500 MHz"""


import measure
import ring_runs
import spice
import trim

TARGET = 500e6

# the trim code that the controller holds before its trim search
TRIM = 0


def main():
    env = spice.corner()
    print(f"quadrature at {env['name']}, {trim.sample(env)}, trim {TRIM}", flush=True)

    def log(text):
        print(text, flush=True)

    # The band search's run of the band nearest 500 MHz gives the phases, from its second LO0 cycle,
    # since the first runs a few percent slow from the idle state.
    band, run = ring_runs.find_band(env, env["dir"], TARGET, TRIM, log)
    period = run.period()
    lo0 = run.rises[0]
    if lo0.size < 3:
        raise measure.MeasureError(f"LO0 rose {lo0.size} times in band {band}, the phases need 3")
    errors = measure.quadrature_errors(run.rises, lo0[1] - period / 8, lo0[1] + period / 8)
    for row in errors:
        log("cycle errors " + ", ".join(f"LO{k + 1} {value:+.3f}" for k, value in enumerate(row)) + " degrees")

    # the ring's own share, from the rises of taps 0, 3, 6 and 9 in the same cycle
    taps = [run.tap_rises[3 * k] for k in range(4)]
    tap0 = taps[0][taps[0] < lo0[1]]
    if not tap0.size:
        raise measure.MeasureError("tap 0 did not rise before LO0's second rise")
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
