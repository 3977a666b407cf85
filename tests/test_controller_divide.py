"""Pre-roll divide write tests"""

import numpy as np
import pytest

import controller_run
from controller_run import ControllerError, stimulus

TIMES = {"t_release": 0.5e-9, "t_fire": 6.07e-9, "t_close": 39e-9, "t_count": 26.7e-9}


def bus_writes(path):
    """(address, data) of each write held across a fast clock rise."""
    times, rows = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        times.append(int(fields[0][:-1]) * 1e-15)
        rows.append([{"0s": 0, "1s": 1}[field] for field in fields[1:]])
    times, rows = np.array(times), np.array(rows)

    def level(name, time):
        return rows[np.searchsorted(times, time, side="right") - 1, controller_run.STIMULUS.index(name)]

    fast = rows[:, controller_run.STIMULUS.index("fast_clk")]
    seen = []
    for edge in times[1:][np.diff(fast) == 1]:
        if level("bus_write", edge):
            address = sum(int(level(f"bus_address{k}", edge)) << k for k in range(3))
            data = sum(int(level(f"bus_write_data{k}", edge)) << k for k in range(8))
            seen.append((address, data))
    return seen


@pytest.mark.parametrize("divide", [8, 13])
def test_preroll_writes_the_divide_register_first(tmp_path, divide):
    print(f"pre-roll: N = {divide} goes to address 1 before band, trim and enable")
    seen = bus_writes(stimulus(tmp_path / "preroll.txt", 37, 20, TIMES, divide))
    assert seen == [(1, divide), (2, 37), (3, 20), (0, 0b101)]


def test_preroll_refuses_a_divide_outside_the_register():
    print("pre-roll: N outside 8 to 13, or not whole, fails")
    for divide in (7, 14, 10.5, True):
        with pytest.raises(ControllerError):
            controller_run.writes(37, 20, divide)
