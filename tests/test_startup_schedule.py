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
        assert np.allclose(np.diff(inside), startup.LAUNCH_STEP)
        assert inside.size == round(startup.LAUNCH_TIME / startup.LAUNCH_STEP) + 1
