"""Start-up bench schedule tests"""

import numpy as np
import pytest

import startup


def test_launch_marks_step_through_each_launch():
    starts = [{"fire": 20e-9}, {"fire": 100e-9}]
    line = startup.launch_marks(starts)[0]
    values = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(value) for value in values[0::2]])
    assert np.all(np.diff(times) > 0)
    for start in starts:
        first = start["fire"] + startup.LAUNCH_OFFSET
        inside = times[(times >= start["fire"]) & (times <= first + startup.LAUNCH_TIME)]
        assert inside[0] == pytest.approx(first)
        assert np.allclose(np.diff(inside), startup.MARK_SPACING)
        assert startup.MARK_SPACING * 0.4 <= startup.LAUNCH_STEP
        assert inside.size == round(startup.LAUNCH_TIME / startup.MARK_SPACING) + 1


def test_last_revolutions_compares_the_last_two_whole_revolutions():
    # a ring of 1.0 ns revolutions that then runs at 1.1 ns, taps a twelfth apart
    starts = np.array([0.0, 1.0, 2.0, 3.1]) * 1e-9
    rises = [starts + 0.2e-9 + tap * 1e-9 / 12 for tap in range(12)]
    last, before, count = startup.last_revolutions(rises, 0.1e-9, 4.5e-9)
    assert last == pytest.approx(1.1e-9)
    assert before == pytest.approx(1.0e-9)
    assert count == 3
    # the other way round, a ring that speeds up
    rises = [np.array([0.0, 1.1, 2.2, 3.2]) * 1e-9 + tap * 1e-10 for tap in range(12)]
    last, before, _ = startup.last_revolutions(rises, 0.0, 4.5e-9)
    assert (last, before) == (pytest.approx(1.0e-9), pytest.approx(1.1e-9))
    # taps that rose only twice give nothing to compare
    assert startup.last_revolutions(rises, 2.5e-9, 4.5e-9) is None
    with pytest.raises(ValueError):
        startup.last_revolutions([edges[::-1] for edges in rises], 0.0, 4.5e-9)
