"""Ring pulse count and trim step tests"""

import numpy as np
import pytest

from lo_timing import ring_pulses, trim_step
from measure import MeasureError

PERIOD = 2e-9
TAPS = 12


def tap_rises(offsets, revolutions=4, period=PERIOD):
    """Rising edges of every tap for pulses that pass tap 0 at the given offsets within each revolution."""
    rises = []
    for tap in range(TAPS):
        times = [n * period + offset + tap * period / TAPS for n in range(revolutions) for offset in offsets]
        rises.append(np.sort(np.array(times)))
    return rises


# pulse count

def test_one_pulse_known_answer():
    counts = ring_pulses(tap_rises([0.1e-9]), 0, 3 * PERIOD)
    assert counts.tolist() == [1, 1, 1]


@pytest.mark.parametrize("second", [0.3e-9, 1.0e-9, 1.1e-9, 1.7e-9])
def test_two_pulses_anywhere(second):
    # Two pulses half a revolution apart give one rise a tap in each half period, which a count over one
    # tap 0 period would take for one pulse at twice the rate.
    counts = ring_pulses(tap_rises([0.1e-9, 0.1e-9 + second]), 0, 2 * PERIOD)
    assert np.all(counts == 2)


def test_three_pulses():
    counts = ring_pulses(tap_rises([0.1e-9, 0.8e-9, 1.5e-9]), 0, 2 * PERIOD)
    assert np.all(counts == 3)


def test_revolution_cut_by_the_run_end_is_left_out():
    rises = tap_rises([0.1e-9], revolutions=3)
    rises = [edges[edges < 2 * PERIOD + 0.5e-9] for edges in rises]
    assert ring_pulses(rises, 0, 3 * PERIOD).tolist() == [1, 1]


@pytest.mark.parametrize("case", ["two_taps", "nan", "unsorted", "reversed_window", "no_revolution", "text"])
def test_ring_pulses_bad_input(case):
    rises = tap_rises([0.1e-9])
    start, stop = 0, 3 * PERIOD
    if case == "two_taps":
        rises = rises[:2]
    elif case == "nan":
        rises[4] = rises[4].copy()
        rises[4][1] = np.nan
    elif case == "unsorted":
        rises[4] = rises[4][::-1]
    elif case == "reversed_window":
        start, stop = stop, start
    elif case == "no_revolution":
        start, stop = 3.5 * PERIOD, 4 * PERIOD
    else:
        rises = "tap0 tap1 tap2"
    with pytest.raises(MeasureError):
        ring_pulses(rises, start, stop)


# trim step

def test_trim_step_known_answer():
    # 60 ps at code 0 and 1.2 ps shorter each code, four gaps a window a little apart
    codes = [32, 16, 24, 28, 26, 27]
    gaps = [np.array([[60e-12 - 1.2e-12 * code + d for d in (-1e-12, 0, 0.5e-12, 0.5e-12)]]) for code in codes]
    assert trim_step(codes, gaps) == pytest.approx(1.2e-12, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_step_sign_and_order(order):
    codes = [0, 20, 40, 63][::order]
    longer = [10e-12 + 2e-12 * code for code in codes]
    assert trim_step(codes, longer) == pytest.approx(-2e-12)
    shorter = [140e-12 - 2e-12 * code for code in codes]
    assert trim_step(codes, shorter) == pytest.approx(2e-12)


@pytest.mark.parametrize("codes, gaps", [
    ([32], [[30e-12]]),
    ([32, 32], [[30e-12], [31e-12]]),
    ([32, 16], [[30e-12]]),
    ([32, 16], [[30e-12], [np.nan]]),
    ([32, 16], [[30e-12], []]),
    ([32, np.inf], [[30e-12], [31e-12]]),
])
def test_trim_step_bad_input(codes, gaps):
    with pytest.raises(MeasureError):
        trim_step(codes, gaps)
