"""Ring session cut and read-end tests"""

import numpy as np
import pytest

import measure
import quadrature
import ring_runs

PERIOD = 2e-9
VDD = 1.8


def square_waves(stop=20e-9, step=10e-12):
    """LO0 to LO3 as square waves of PERIOD, LOk a quarter period after LO(k-1), rising from 1 ns on."""
    time = np.arange(0.0, stop, step)
    wave = {"time": time}
    for k in range(4):
        phase = (time - 1e-9 - k * PERIOD / 4) / PERIOD
        wave[f"v(lo{k})"] = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    return wave


def test_cut_at_rise_ends_at_the_counted_rise():
    wave = square_waves()
    cut = ring_runs.cut_at_rise(wave, VDD, 1, 3)
    # LO1's third rise lies near 1 ns + 0.5 ns + 2 periods = 5.5 ns; the cut keeps the time point just after it
    rises = measure.crossing_times(cut["time"], cut["v(lo1)"], VDD / 2, "rise")
    assert rises.size == 3
    assert cut["time"][-1] == pytest.approx(5.5e-9, abs=11e-12)
    assert cut["time"][-1] >= rises[-1]
    assert all(values.size == cut["time"].size for values in cut.values())
    # LO2's third rise comes a quarter period later, so the same count of another phase cuts later
    assert ring_runs.cut_at_rise(wave, VDD, 2, 3)["time"][-1] == pytest.approx(6.0e-9, abs=11e-12)


def test_cut_at_rise_none_while_short():
    wave = square_waves(stop=5e-9)
    assert ring_runs.cut_at_rise(wave, VDD, 1, 3) is None
    with pytest.raises(measure.MeasureError):
        ring_runs.cut_at_rise(wave, VDD, 5, 1)


class SearchRun:
    def __init__(self, lo1, period):
        self.rises = [np.array([]), np.asarray(lo1)]
        self._period = period

    def period(self):
        return self._period


def test_read_end_from_the_search_run():
    # LO1 first rose at 3.44 ns; its ninth rise lies 8 periods later, and the pause a twentieth of a period after it
    end = quadrature.read_end(SearchRun([3.44e-9, 5.44e-9], PERIOD), 9)
    assert end == pytest.approx(3.44e-9 + 8 * PERIOD + PERIOD / 20)
    # twice the rises, twice as far: catches a count off by one or a factor of 2
    assert quadrature.read_end(SearchRun([3.44e-9], PERIOD), 17) - 3.44e-9 == pytest.approx(16.05 * PERIOD)
    with pytest.raises(measure.MeasureError):
        quadrature.read_end(SearchRun([], PERIOD), 9)
