"""Controller take-over tests"""

import numpy as np
import pytest

import controller_run
from controller_run import ControllerError, expected, stimulus, verdict
from measure import MeasureError, Waveforms

VDD = 1.8
TAKE_OVER = 39.5e-9
TIMES = {"t_release": 0.5e-9, "t_fire": 6.07e-9, "t_close": 39e-9, "t_count": 26.7e-9}
LEVELS = expected(19, 20, 10)


def read(path):
    """Times in seconds and column states of a d_source file."""
    times, rows = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        assert fields[0].endswith("f")
        times.append(int(fields[0][:-1]) * 1e-15)
        rows.append([{"0s": 0, "1s": 1}[field] for field in fields[1:]])
    return np.array(times), np.array(rows)


def column(rows, name):
    return rows[:, controller_run.STIMULUS.index(name)]


def level_at(times, values, time):
    return values[np.searchsorted(times, time, side="right") - 1]


def test_stimulus_columns_and_order(tmp_path):
    print("pre-roll file: one column a source, times rising")
    times, rows = read(stimulus(tmp_path / "preroll.txt", 37, 20, TIMES))
    assert rows.shape[1] == len(controller_run.STIMULUS)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    assert np.all(rows[0] == 0)


def test_stimulus_clock_reset_and_switch(tmp_path):
    print("pre-roll file: fast clock, reset release and clock switch")
    times, rows = read(stimulus(tmp_path / "preroll.txt", 37, 20, TIMES))
    fast = column(rows, "fast_clk")
    rises = times[1:][np.diff(fast) == 1]
    assert rises[0] == pytest.approx(controller_run.PREROLL_START)
    assert np.diff(rises) == pytest.approx(controller_run.PREROLL_PERIOD)
    assert rises[-1] < controller_run.CLOCK_SWITCH
    assert level_at(times, fast, controller_run.CLOCK_SWITCH) == 0
    release = times[1:][np.diff(column(rows, "rst_n")) == 1]
    assert release.size == 1 and rises[controller_run.RESET_CYCLES - 1] < release[0] < rises[controller_run.RESET_CYCLES]
    assert level_at(times, column(rows, "clock_switch"), controller_run.CLOCK_SWITCH - 1e-12) == 0
    assert level_at(times, column(rows, "clock_switch"), controller_run.CLOCK_SWITCH) == 1


def test_stimulus_preset_times_lead_by_the_output_delay(tmp_path):
    print("pre-roll file: each preset time rises once, the controller's output delay early")
    times, rows = read(stimulus(tmp_path / "preroll.txt", 37, 20, TIMES))
    for marker, key in controller_run.MARKERS.items():
        rises = times[1:][np.diff(column(rows, marker)) == 1]
        assert rises == pytest.approx([TIMES[key] - controller_run.OUTPUT_DELAY])


def test_stimulus_refuses_a_preset_time_inside_the_delay(tmp_path):
    print("pre-roll file: a preset time earlier than the output delay fails")
    early = dict(TIMES, t_release=0.05e-9)
    with pytest.raises(ControllerError):
        stimulus(tmp_path / "preroll.txt", 37, 20, early)


def test_stimulus_bus_writes(tmp_path):
    print("pre-roll file: band, trim and control writes, each held across its clock edge")
    times, rows = read(stimulus(tmp_path / "preroll.txt", 37, 20, TIMES))
    fast = column(rows, "fast_clk")
    rises = times[1:][np.diff(fast) == 1]
    seen = []
    for edge in rises:
        if level_at(times, column(rows, "bus_write"), edge):
            address = sum(level_at(times, column(rows, f"bus_address{k}"), edge) << k for k in range(3))
            data = sum(level_at(times, column(rows, f"bus_write_data{k}"), edge) << k for k in range(8))
            seen.append((int(address), int(data)))
    assert seen == [(2, 37), (3, 20), (0, 0b101)]


def wave(locked, lines, time=None, windows=(60e-9,)):
    """Controller flags and lines on a time axis from 0 to 100 ns, with a window end pulse at each given time."""
    time = np.linspace(0, 100e-9, 401) if time is None else time
    window = sum(VDD * ((time >= when) & (time < when + 1e-9)) for when in windows) + 0 * time
    result = {"time": time, "v(c_locked)": locked(time), "v(c_no_band)": np.zeros_like(time), "v(c_window_end)": window}
    for name, trace in lines.items():
        result[f"v({name}_src)"] = trace(time)
    return Waveforms(result)


def steady(levels):
    return {name: (lambda t, v=value: np.full_like(t, VDD * v)) for name, value in levels.items()}


def test_expected_levels():
    print("lock levels: feedback mode and preset off, enables on, codes by bit")
    levels = expected(37, 20, 10)
    assert levels["fb"] == 0 and levels["preset"] == 0 and levels["fire"] == 1 and levels["sspd_en"] == 1
    assert levels["fb_b"] == 1 and levels["idle_b"] == 1 and levels["fll_en"] == 1
    assert [levels[f"n{k}"] for k in range(4)] == [0, 1, 0, 1]
    assert [levels[f"band{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"trim{k}"] for k in range(6)] == [0, 0, 1, 0, 1, 0]


def test_start_levels():
    print("time-zero levels: preset, fb_b, dz_en and bias_en high, the rest low, codes by bit")
    levels = controller_run.start_levels(37, 20, 10)
    assert {name for name in controller_run.CONTROLS if levels[name]} == set(controller_run.START_HIGH)
    assert [levels[f"band{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]


def test_verdict_held():
    print("verdict: a controller that stays locked holds lock")
    levels = LEVELS
    result = verdict(wave(lambda t: np.full_like(t, VDD), steady(levels)), VDD, TAKE_OVER, levels)
    assert result == {"held": True, "moved": [], "windows": 1}


def test_verdict_dropped_in_either_order():
    print("verdict: lock lost, and the first line moved is named whichever order they move in")
    levels = LEVELS
    for first, second in (("sspd_en", "fire"), ("fire", "sspd_en")):
        lines = steady(levels)
        lines[first] = lambda t: VDD * (t < 60e-9)
        lines[second] = lambda t: VDD * (t < 80e-9)
        result = verdict(wave(lambda t: VDD * (t < 55e-9), lines), VDD, TAKE_OVER, levels)
        assert not result["held"]
        assert [name for name, _ in result["moved"]] == [first, second]
        assert result["moved"][0][1] == pytest.approx(60e-9)


def test_verdict_lock_lost_alone():
    print("verdict: locked falling with every line still is a drop")
    levels = LEVELS
    result = verdict(wave(lambda t: VDD * (t < 70e-9), steady(levels)), VDD, TAKE_OVER, levels)
    assert not result["held"] and result["moved"] == []


def test_verdict_fails_before_lock_or_on_other_levels():
    print("verdict: not locked at the take-over, or a line at another level, fails")
    levels = LEVELS
    with pytest.raises(ControllerError):
        verdict(wave(lambda t: VDD * (t > 50e-9), steady(levels)), VDD, TAKE_OVER, levels)
    lines = steady(levels)
    lines["preset"] = lambda t: np.full_like(t, VDD)
    with pytest.raises(ControllerError):
        verdict(wave(lambda t: np.full_like(t, VDD), lines), VDD, TAKE_OVER, levels)


def test_verdict_fails_on_missing_or_short_run():
    print("verdict: a missing vector or a run that ends before the take-over fails")
    levels = LEVELS
    lines = steady(levels)
    del lines["fire"]
    with pytest.raises(MeasureError):
        verdict(wave(lambda t: np.full_like(t, VDD), lines), VDD, TAKE_OVER, levels)
    short = np.linspace(0, 30e-9, 31)
    with pytest.raises(ControllerError):
        verdict(wave(lambda t: np.full_like(t, VDD), steady(levels), short), VDD, TAKE_OVER, levels)


def test_verdict_counts_windows_after_the_take_over():
    print("verdict: window ends are counted from the take-over on")
    result = verdict(wave(lambda t: np.full_like(t, VDD), steady(LEVELS), windows=(20e-9, 45e-9, 70e-9, 95e-9)),
                     VDD, TAKE_OVER, LEVELS)
    assert result["held"] and result["windows"] == 3


def test_verdict_no_band_is_a_drop():
    print("verdict: no_band rising with locked still high is a drop")
    trace = wave(lambda t: np.full_like(t, VDD), steady(LEVELS))
    trace["v(c_no_band)"] = VDD * (trace["time"] > 80e-9)
    assert not verdict(trace, VDD, TAKE_OVER, LEVELS)["held"]
