"""Handover measurement tests"""

import numpy as np
import pytest

from measure import MeasureError, captured, cycle_counts, ramp_window, slipped_cycles

N = 8
T_REF = 20e-9
T_CLOCK = T_REF / N


def clock_train(errors, start=100e-9):
    """Reference edges, and clock edges whose every Nth edge lies errors[k] after reference edge k."""
    references = start + np.arange(len(errors)) * T_REF
    anchors = references + np.asarray(errors)
    edges = [anchors[0] - T_CLOCK * np.arange(3, 0, -1)]
    for k in range(len(anchors) - 1):
        edges.append(anchors[k] + (anchors[k + 1] - anchors[k]) * np.arange(N) / N)
    edges.append(anchors[-1] + T_CLOCK * np.arange(4))
    return references, np.concatenate(edges)


def ramp(edges, stop=60e-9):
    """Pulses that rise through 0.9 V at the given times, each (time, rise from 0 to 0.9 V, rise on to 1.8 V)."""
    time, level = [0.0], [0.0]
    for edge, rise_low, rise_high in edges:
        time += [edge - rise_low, edge, edge + rise_high, edge + 1e-9, edge + 1.1e-9]
        level += [0.0, 0.9, 1.8, 1.8, 0.0]
    time.append(stop)
    level.append(0.0)
    return np.array(time), np.array(level)


# errors and cycle counts

def test_counts_without_slip():
    errors = np.array([950, 600, 200, -30, 10]) * 1e-12
    references, clock = clock_train(errors)
    found, counts = cycle_counts(references, clock)
    assert np.allclose(found, errors, rtol=0, atol=1e-16)
    assert list(counts) == [N] * 4
    assert slipped_cycles(counts, N) == 0


# Past half a period the neighbouring edge is nearer, one stretched period before or one plain period after.
@pytest.mark.parametrize("drift, count, wrapped", [(+200e-12, N - 1, 1400e-12 - (T_REF + 200e-12) / N),
                                                  (-200e-12, N + 1, -1400e-12 + T_CLOCK)])
def test_counts_with_slip_either_way(drift, count, wrapped):
    errors = np.sign(drift) * 1000e-12 + np.arange(3) * drift
    references, clock = clock_train(errors)
    found, counts = cycle_counts(references, clock)
    assert list(counts) == [N, count]
    assert found[-1] == pytest.approx(wrapped, abs=1e-16)
    assert slipped_cycles(counts, N) == 1


def test_counts_reject_garbled_input():
    references, clock = clock_train(np.zeros(3))
    with pytest.raises(MeasureError, match="enclose"):
        cycle_counts(references, clock[clock > references[0]])
    with pytest.raises(MeasureError, match="enclose"):
        cycle_counts(references, clock[clock < references[-1]])
    with pytest.raises(MeasureError, match="NaN"):
        cycle_counts(references, np.where(np.arange(clock.size) == 5, np.nan, clock))
    with pytest.raises(MeasureError, match="increasing"):
        cycle_counts(references[::-1], clock)
    with pytest.raises(MeasureError, match="whole"):
        slipped_cycles([8, 7.5], N)
    with pytest.raises(MeasureError, match="positive whole"):
        slipped_cycles([8, 8], 0)


# ramp of the sampled edge

def test_ramp_known_and_least_in_both_orders():
    # 0.18 V comes 80% of the lower rise before the edge, 1.62 V 80% of the upper rise after it
    time, level = ramp([(10e-9, 80e-12, 20e-12), (30e-9, 80e-12, 20e-12)])
    before, after = ramp_window(time, level, 0.18, 1.62, [10e-9, 30e-9])
    assert before == pytest.approx(64e-12, abs=1e-17)
    assert after == pytest.approx(16e-12, abs=1e-17)

    slow, fast = (100e-12, 50e-12), (50e-12, 25e-12)
    for first, second in ((slow, fast), (fast, slow)):
        time, level = ramp([(10e-9, *first), (30e-9, *second)])
        before, after = ramp_window(time, level, 0.18, 1.62, [10e-9, 30e-9])
        assert before == pytest.approx(40e-12, abs=1e-17)
        assert after == pytest.approx(20e-12, abs=1e-17)


def test_ramp_rejects_garbled_input():
    time, level = ramp([(10e-9, 80e-12, 20e-12)])
    with pytest.raises(MeasureError, match="not below"):
        ramp_window(time, level, 1.62, 0.18, [10e-9])
    with pytest.raises(MeasureError, match="does not rise"):
        ramp_window(time, level, 0.18, 1.62, [5e-9])
    with pytest.raises(MeasureError, match="NaN"):
        ramp_window(time, np.where(level > 1, np.nan, level), 0.18, 1.62, [10e-9])
    with pytest.raises(MeasureError, match="at least 1"):
        ramp_window(time, level, 0.18, 1.62, [])


# capture

def test_capture_on_the_ramp_only():
    counts = [N] * 5
    # 64 ps of ramp below the edge's middle, 16 ps above it
    assert captured(np.array([900, 300, 50, 30, 10, -5, 60]) * 1e-12, counts, N, 64e-12, 16e-12, 5) == 1
    assert captured(np.array([900, 300, 50, 30, 10, -20, 60]) * 1e-12, counts, N, 64e-12, 16e-12, 5) == 0
    assert captured(np.array([900, 300, 50, 30, 10, 20, 70]) * 1e-12, counts, N, 64e-12, 16e-12, 5) == 0
    # a sample above the ramp once the error has settled, and one slipped cycle
    assert captured(np.array([900, 300, -50, 30, 10, 5, 6]) * 1e-12, counts, N, 64e-12, 16e-12, 5) == 0
    assert captured(np.array([900, 300, 50, 30, 10, 5, 6]) * 1e-12, [N, N, 7, N, N], N, 64e-12, 16e-12, 5) == 0


def test_capture_rejects_garbled_input():
    with pytest.raises(MeasureError, match="at least 5"):
        captured([1e-12, 2e-12], [N], N, 64e-12, 16e-12, 5)
    with pytest.raises(MeasureError, match="positive"):
        captured([1e-12] * 5, [N] * 4, N, -64e-12, 16e-12, 5)
    with pytest.raises(MeasureError, match="NaN"):
        captured([1e-12, np.nan, 1e-12, 1e-12, 1e-12], [N] * 4, N, 64e-12, 16e-12, 5)
    with pytest.raises(MeasureError, match="whole"):
        captured([1e-12] * 5, [N, 7.5, N, N], N, 64e-12, 16e-12, 5)
