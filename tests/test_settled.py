"""Settled ring reader and secant tests"""

import numpy as np
import pytest

from measure import MeasureError, bracketed_root, bracketing_levels, secant_next, settled_period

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


def test_bracketed_root_known_answer_in_both_orders():
    print("bracketing: 612, 625 and 639.9 MHz at 0.80, 0.85 and 0.90 V reach 630 MHz near 0.868 V, in either order")
    levels, hertz = [0.80, 0.85, 0.90], [612e6, 625e6, 639.9e6]
    root, slope = bracketed_root(levels, hertz, 630e6)
    assert 0.865 < root < 0.870
    assert 270e6 < slope < 310e6
    assert bracketed_root(levels[::-1], hertz[::-1], 630e6) == pytest.approx((root, slope), rel=1e-12)
    # a straight line: exact
    assert bracketed_root([0.5, 1.3], [400e6, 560e6], 500e6) == pytest.approx((1.0, 200e6), rel=1e-9)
    # falling values, as a period over vtune
    assert bracketed_root([0.5, 1.3], [2.5e-9, 1.7e-9], 2e-9)[0] == pytest.approx(1.0, rel=1e-9)


def test_bracketed_root_never_extrapolates():
    print("bracketing: 650 MHz above 639.9 MHz read at the top level fails rather than extrapolate to 0.930 V")
    with pytest.raises(MeasureError, match="above"):
        bracketed_root([0.80, 0.85, 0.90], [612e6, 625e6, 639.9e6], 650e6)
    with pytest.raises(MeasureError, match="below"):
        bracketed_root([0.80, 0.85, 0.90], [612e6, 625e6, 639.9e6], 600e6)
    # the end points themselves count as bracketed
    assert bracketed_root([0.80, 0.85, 0.90], [612e6, 625e6, 639.9e6], 639.9e6)[0] == pytest.approx(0.90)


def test_bracketed_root_garbled_input_fails():
    print("bracketing: unequal lengths, a level twice, NaN, one point or values that turn back fail")
    with pytest.raises(MeasureError):
        bracketed_root([0.8, 0.9], [612e6, 625e6, 639e6], 620e6)
    with pytest.raises(MeasureError):
        bracketed_root([0.8, 0.8, 0.9], [612e6, 613e6, 639e6], 620e6)
    with pytest.raises(MeasureError):
        bracketed_root([0.8, 0.85, 0.9], [612e6, float("nan"), 639e6], 620e6)
    with pytest.raises(MeasureError):
        bracketed_root([0.8], [612e6], 612e6)
    with pytest.raises(MeasureError, match="steadily"):
        bracketed_root([0.8, 0.85, 0.9], [612e6, 640e6, 630e6], 620e6)


def test_bracketing_levels_move_towards_the_target():
    print("bracketing: levels that miss the target move to centre on the end points' straight line, either side")
    levels, hertz = [0.80, 0.85, 0.90], [612e6, 625e6, 639.9e6]
    moved = bracketing_levels(levels, hertz, 650e6, 0.5, 1.3)
    # 639.9 + 14.9 MHz per 50 mV: 650 MHz near 0.9339 V
    assert moved == pytest.approx([0.8839, 0.9339, 0.9839], abs=2e-4)
    assert bracketing_levels(levels[::-1], hertz[::-1], 650e6, 0.5, 1.3) == pytest.approx(moved)
    down = bracketing_levels(levels, hertz, 600e6, 0.5, 1.3)
    # 612 - 13 MHz per 50 mV: 600 MHz near 0.7538 V
    assert down == pytest.approx([0.7038, 0.7538, 0.8038], abs=2e-4)
    # kept within the span
    assert bracketing_levels([1.1, 1.15, 1.2], [600e6, 610e6, 620e6], 638e6, 0.5, 1.3) == pytest.approx([1.2, 1.25, 1.3])


def test_bracketing_levels_fail_where_nothing_is_left_to_move():
    print("bracketing: a bracketed target, an estimate beyond the span or levels already at its end fail")
    with pytest.raises(MeasureError, match="already"):
        bracketing_levels([0.80, 0.85, 0.90], [612e6, 625e6, 639.9e6], 630e6, 0.5, 1.3)
    with pytest.raises(MeasureError, match="beyond"):
        bracketing_levels([1.2, 1.25, 1.3], [600e6, 610e6, 620e6], 700e6, 0.5, 1.3)
    with pytest.raises(MeasureError):
        bracketing_levels([0.8, 0.85, 0.9], [612e6, 625e6], 650e6, 0.5, 1.3)
