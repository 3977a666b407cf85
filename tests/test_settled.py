"""Settled ring reader and secant tests"""

import numpy as np
import pytest

from measure import MeasureError, secant_next, settled_period

T_REF = 20e-9
REFS = np.arange(6) * T_REF + 0.3e-9


def ring(period_of, start=1e-9, stop=6 * T_REF):
    """Edge times of a ring whose period follows a function of the edge's time."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + period_of(edges[-1]))
    return np.array(edges)


def test_steady_ring_known_answer():
    print("settled reader: a steady 1996.3 ps ring reads 1996.3 ps from the first two cycles")
    result = settled_period(ring(lambda t: 1996.3e-12), REFS)
    assert result["period"] == pytest.approx(1996.3e-12, rel=1e-6)
    assert result["cycles"] == (0, 1)
    assert abs(result["drift"]) < 1e-6


def test_slow_start_is_skipped():
    print("settled reader: a ring 0.4% slow for its first cycle is read from the later cycles")
    period = ring(lambda t: 2004.5e-12 if t < T_REF else 1996.3e-12)
    result = settled_period(period, REFS)
    assert result["cycles"] == (1, 2)
    assert result["period"] == pytest.approx(1996.3e-12, rel=1e-6)


def test_halved_or_doubled_ring_reads_its_own_period():
    print("settled reader: twice the frequency reads half the period")
    assert settled_period(ring(lambda t: 1e-9), REFS)["period"] == pytest.approx(1e-9, rel=1e-6)
    assert settled_period(ring(lambda t: 4e-9), REFS)["period"] == pytest.approx(4e-9, rel=1e-6)


def test_drifting_ring_fails_where_two_periods_agree():
    print("settled reader: 20 ppm a period passes two single periods but no pair of cycle means")
    drifting = ring(lambda t: 2e-9 * (1 + 20e-6) ** (t / 2e-9))
    single = np.diff(drifting)
    assert abs(single[-1] / single[-2] - 1) < 50e-6
    with pytest.raises(MeasureError, match="agree"):
        settled_period(drifting, REFS)


def test_drift_sign_and_order():
    print("settled reader: the drift is later minus earlier, in both directions")
    slowing = settled_period(ring(lambda t: 2e-9 * (1 + 30e-6 * (t >= REFS[1]))), REFS)
    speeding = settled_period(ring(lambda t: 2e-9 * (1 - 30e-6 * (t >= REFS[1]))), REFS)
    assert slowing["cycles"] == speeding["cycles"] == (0, 1)
    assert slowing["drift"] == pytest.approx(30e-6, abs=1e-6)
    assert speeding["drift"] == pytest.approx(-30e-6, abs=1e-6)


def test_missing_or_garbled_input_fails():
    print("settled reader: no edges, too few cycles, a swapped or a missed edge fail")
    edges = ring(lambda t: 2e-9)
    with pytest.raises(MeasureError):
        settled_period([], REFS)
    with pytest.raises(MeasureError):
        settled_period(edges, REFS[:2])
    with pytest.raises(MeasureError):
        settled_period(edges[edges < 1.5 * T_REF], REFS)
    swapped = edges.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    with pytest.raises(MeasureError):
        settled_period(swapped, REFS)
    with pytest.raises(MeasureError, match="missed or extra"):
        settled_period(np.delete(edges, [5, 15, 25, 35, 45, 55]), REFS)
    with pytest.raises(MeasureError):
        settled_period(edges, REFS, tolerance=0)


def test_secant_on_a_straight_line_lands_in_one_step():
    print("secant: two points on a line give the target at once, one point takes the guessed slope")
    line = lambda x: 500e6 + 157e6 * (x - 0.84)  # noqa: E731
    assert secant_next([(0.83, line(0.83)), (0.85, line(0.85))], 500e6, 214e6) == pytest.approx(0.84, abs=1e-9)
    assert secant_next([(0.85, line(0.85))], 500e6, 157e6) == pytest.approx(0.84, abs=1e-9)
    assert secant_next([(0.85, line(0.85))], 500e6, 314e6) == pytest.approx(0.845, abs=1e-9)


def test_secant_converges_on_a_curve():
    print("secant: a bent law reaches 50 ppm in a few steps")
    law = lambda x: 500e6 * (1 + 0.315 * (x - 0.84) + 0.2 * (x - 0.84) ** 2)  # noqa: E731
    points = [(0.9, law(0.9))]
    for _ in range(4):
        x = secant_next(points, 500e6, 214e6)
        points.append((x, law(x)))
    assert abs(points[-1][1] / 500e6 - 1) < 50e-6


def test_secant_refuses_a_flat_or_reversed_or_missing_input():
    print("secant: equal results, a reversed slope or no points fail")
    with pytest.raises(MeasureError):
        secant_next([(0.8, 5e8), (0.9, 5e8)], 5.1e8, 1e8)
    with pytest.raises(MeasureError):
        secant_next([(0.8, 5.1e8), (0.9, 5e8)], 5.1e8, 1e8)
    with pytest.raises(MeasureError):
        secant_next([], 5e8, 1e8)
    with pytest.raises(MeasureError):
        secant_next([(0.8, float("nan"))], 5e8, 1e8)


def test_several_taps_average_their_cycle_means():
    print("settled reader: twelve taps a twelfth of a period apart read the same period, noise averages down")
    edges = ring(lambda t: 1996.3e-12)
    taps = [edges + k * 1996.3e-12 / 12 for k in range(12)]
    assert settled_period(taps, REFS)["period"] == pytest.approx(1996.3e-12, rel=1e-6)
    generator = np.random.default_rng(1)
    noisy = [train + generator.normal(0, 0.4e-12, train.size) for train in taps]
    assert abs(settled_period(noisy, REFS)["drift"]) < 20e-6


def test_one_garbled_tap_among_several_fails():
    print("settled reader: a tap with a missed edge fails the whole reading")
    edges = ring(lambda t: 2e-9)
    with pytest.raises(MeasureError, match="missed or extra"):
        settled_period([edges, np.delete(edges, [5, 15, 25, 35, 45, 55])], REFS)
