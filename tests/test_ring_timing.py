"""Gate timing tests"""

import numpy as np
import pytest

import measure
import ring_timing

PERIOD = 1.2e-9
STAGE = 100e-12


def ring(widths=None, reset_delay=30e-12, reset_release=50e-12, revolutions=4):
    """Edges of a steady twelve-gate ring whose gate k is reset from tap k+3's pulse."""
    widths = widths or {}
    rises, falls = [], []
    for gate in range(12):
        start = gate * STAGE + PERIOD * np.arange(revolutions)
        rises.append(start)
        falls.append(start + widths.get(gate, 400e-12))
    reset_falls = [rises[(gate + 3) % 12] + reset_delay for gate in range(12)]
    reset_rises = [falls[(gate + 3) % 12] + reset_release for gate in range(12)]
    return rises, falls, reset_rises, reset_falls


def margins(edges, begin=1.0e-9, end=3.4e-9):
    return ring_timing.gate_margins(*edges, begin, end, PERIOD)


def test_known_ring():
    found = margins(ring())
    # W = 400 ps, T/4 + 60 ps = 360 ps, 3T/4 - 60 ps = 840 ps
    assert found["width"] == pytest.approx(np.full(12, 400e-12), abs=1e-13)
    assert found["low"] == pytest.approx(np.full(12, 40e-12), abs=1e-13)
    assert found["high"] == pytest.approx(np.full(12, 440e-12), abs=1e-13)
    # reset ends 3 stages + 400 ps + 50 ps after the gate's rise, its next input 11 stages after it, 350 ps later
    assert found["rearm"] == pytest.approx(np.full(12, 290e-12), abs=1e-13)


def test_reset_ending_after_the_input_is_negative():
    found = margins(ring(reset_release=450e-12))
    assert found["rearm"] == pytest.approx(np.full(12, -110e-12), abs=1e-13)


@pytest.mark.parametrize("wide", [2, 9])
def test_wide_gate_found_whichever_it_is(wide):
    found = margins(ring(widths={wide: 500e-12}))
    assert int(np.argmin(found["high"])) == wide
    assert found["high"][wide] == pytest.approx(340e-12, abs=1e-13)
    assert int(np.argmax(found["low"])) == wide
    # the wide pulse holds the reset of the gate three stages back
    held = (wide - 3) % 12
    assert int(np.argmin(found["rearm"])) == held
    assert found["rearm"][held] == pytest.approx(190e-12, abs=1e-13)


def test_least_over_settings_in_both_orders():
    narrow, wide = margins(ring()), margins(ring(widths={4: 600e-12}))
    assert ring_timing.least([narrow, wide], "high") == pytest.approx((240e-12, 1, 4), abs=1e-13)
    assert ring_timing.least([wide, narrow], "high") == pytest.approx((240e-12, 0, 4), abs=1e-13)
    short = margins(ring(widths={7: 380e-12}))
    assert ring_timing.least([wide, short], "low") == pytest.approx((20e-12, 1, 7), abs=1e-13)
    assert ring_timing.least([short, wide], "low") == pytest.approx((20e-12, 0, 7), abs=1e-13)
    with pytest.raises(measure.MeasureError):
        ring_timing.least([], "low")


def test_missing_or_garbled_edges_fail():
    rises, falls, reset_rises, reset_falls = ring()
    # no reset on one gate
    with pytest.raises(measure.MeasureError):
        margins((rises, falls, reset_rises, [np.array([])] + reset_falls[1:]))
    # one gate's train missing
    with pytest.raises(measure.MeasureError):
        margins((rises[:11], falls, reset_rises, reset_falls))
    # edges out of order
    with pytest.raises(measure.MeasureError):
        margins((rises, [edges[::-1] for edges in falls], reset_rises, reset_falls))
    with pytest.raises(measure.MeasureError):
        margins((rises, falls, reset_rises, [np.append(edges[:-1], np.nan) for edges in reset_falls]))
    # a stretch too short for a whole pulse and reset
    with pytest.raises(measure.MeasureError):
        margins(ring(), begin=1.0e-9, end=1.3e-9)
    with pytest.raises(measure.MeasureError):
        margins(ring(), begin=2.0e-9, end=1.0e-9)
    with pytest.raises(measure.MeasureError):
        ring_timing.gate_margins(*ring(), 1.0e-9, 3.4e-9, 0.0)


def test_single_pulse_period():
    rises = ring()[0]
    assert ring_timing.single_pulse_period(rises, 0.5e-9, 3.0e-9) == pytest.approx(PERIOD, rel=1e-9)
    # a window shorter than a revolution still sees the stage spacing
    assert ring_timing.single_pulse_period(rises, 1.0e-9, 1.65e-9) == pytest.approx(PERIOD, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        ring_timing.single_pulse_period(rises, 1.0e-9, 1.05e-9)
    with pytest.raises(measure.MeasureError):
        ring_timing.single_pulse_period(rises[:2], 0.5e-9, 3.0e-9)
    with pytest.raises(measure.MeasureError):
        ring_timing.single_pulse_period([edges[::-1] for edges in rises], 0.5e-9, 3.0e-9)


def drifting(periods):
    """Rises of twelve taps one twelfth of a revolution apart, over revolutions of the given periods."""
    starts = np.concatenate([[0.0], np.cumsum(periods)])
    lengths = np.append(periods, periods[-1])
    return [starts + tap * lengths / 12 for tap in range(12)]


def test_settled_period_of_a_steady_ring():
    read = ring_timing.settled_period(drifting([PERIOD] * 4), 0.05e-9, 4 * PERIOD)
    assert read["period"] == pytest.approx(PERIOD, rel=1e-12)
    assert read["drift"] == pytest.approx(0.0, abs=1e-12)
    # the first rise after the start, tap 1's
    assert read["first"] == pytest.approx(STAGE)


@pytest.mark.parametrize("periods, sign", [([1.0e-9, 1.1e-9, 1.1e-9, 1.1e-9], 1), ([1.1e-9, 1.0e-9, 1.0e-9, 1.0e-9], -1)])
def test_settled_period_drift_has_the_sign_of_the_change(periods, sign):
    read = ring_timing.settled_period(drifting(periods), 0.0, 4.3e-9)
    # each tap's first period spans the change by its place in the ring, so the mean moves 11/24 of the way
    assert read["period"] == pytest.approx(periods[0] + (periods[1] - periods[0]) * 11 / 24, rel=1e-9)
    assert read["next"] == pytest.approx(periods[1], rel=1e-9)
    assert np.sign(read["drift"]) == sign
    assert read["drift"] == pytest.approx(periods[1] / (periods[0] + (periods[1] - periods[0]) * 11 / 24) - 1, rel=1e-9)


def test_settled_period_over_two_revolutions_each():
    periods = [1.0e-9, 1.0e-9, 1.2e-9, 1.2e-9, 1.2e-9]
    read = ring_timing.settled_period(drifting(periods), 0.0, 6e-9, revolutions=2)
    # from the first rise, revolutions 0 and 1 against 2 and 3
    assert read["period"] == pytest.approx(1.0e-9 + 0.2e-9 * 11 / 24 / 2, rel=1e-9)
    assert read["next"] == pytest.approx(1.2e-9, rel=1e-9)
    assert read["drift"] > 0.1


def test_settled_period_bad_input():
    rises = drifting([PERIOD] * 3)
    # a window that holds fewer than three rises of every tap
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period(rises, 0.0, 2.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period(rises, 0.0, 4 * PERIOD, revolutions=2)
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period(rises, 0.0, 4 * PERIOD, revolutions=0)
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period(rises[:2], 0.0, 4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period([edges[::-1] for edges in rises], 0.0, 4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period(rises, 2e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        ring_timing.settled_period(rises, 10e-9, 11e-9)
