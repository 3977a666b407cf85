"""Settled quadrature and gap drift tests"""

import numpy as np
import pytest

import measure
import quadrature
import trim

PERIOD = 2e-9


def phases(errors):
    """LO0 to LO3 rises over cycles whose LO1 to LO3 errors in degrees are given one row a cycle."""
    starts = PERIOD * np.arange(len(errors) + 1)
    rises = [starts]
    for k in (1, 2, 3):
        rises.append(np.array([start + PERIOD * (90 * k + row[k - 1]) / 360 for start, row in zip(starts, errors)]))
    return rises


def test_settled_errors_known_answer():
    errors = [[1.0, 0.0, 0.0], [0.5, 0.0, 0.0], [0.3, 0.2, -0.1], [0.3, 0.2, -0.1], [0.25, 0.2, -0.1], [0.25, 0.2, -0.1]]
    read = quadrature.settled_errors(phases(errors), 2, 2)
    assert read["read"] == pytest.approx([0.3, 0.2, -0.1], abs=1e-9)
    assert read["next"] == pytest.approx([0.25, 0.2, -0.1], abs=1e-9)
    assert read["drift"] == pytest.approx(-0.05, abs=1e-9)
    # from the first cycle the LO1 phase falls by 0.6 degree
    assert quadrature.settled_errors(phases(errors), 0, 2)["drift"] == pytest.approx(-0.45, abs=1e-9)


@pytest.mark.parametrize("later", [0.4, -0.4])
def test_settled_errors_drift_sign_either_way(later):
    errors = [[0.0, 0.0, 0.0]] * 2 + [[0.0, later, 0.0]] * 2
    assert quadrature.settled_errors(phases(errors), 0, 2)["drift"] == pytest.approx(later, abs=1e-9)


def test_settled_errors_bad_input():
    rises = phases([[0.0, 0.0, 0.0]] * 4)
    with pytest.raises(measure.MeasureError):
        quadrature.settled_errors(rises, 1, 2)
    with pytest.raises(measure.MeasureError):
        quadrature.settled_errors(rises, 0, 0)
    with pytest.raises(measure.MeasureError):
        quadrature.settled_errors(rises[:3], 0, 2)
    with pytest.raises(measure.MeasureError):
        quadrature.settled_errors([rises[0][::-1]] + rises[1:], 0, 2)


def test_gap_drift_picks_the_largest_change_with_its_sign():
    gaps = np.array([[20.0, 20.0, 20.0, 20.0], [20.1, 19.6, 20.0, 20.2]]) * 1e-12
    assert trim.gap_drift(gaps) == pytest.approx(-0.4e-12)
    assert trim.gap_drift(gaps[::-1]) == pytest.approx(0.4e-12)


def test_gap_drift_bad_input():
    for gaps in ([[20e-12] * 4], [[20e-12] * 3, [20e-12] * 3], [[20e-12] * 4, [np.nan] * 4], "gaps"):
        with pytest.raises(measure.MeasureError):
            trim.gap_drift(gaps)
