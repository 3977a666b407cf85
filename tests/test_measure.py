"""Measurement tests"""

import math

import numpy as np
import pytest

import measure

from measure import (
    band_overlaps,
    least_overlap,
    pulse_count,
    MeasureError,
    average_power,
    crossing_times,
    corrects_toward,
    lock_decision,
    mean_frequency,
    phase_errors,
    read_wrdata,
    rise_time,
    spur_dbc,
    step_error_pct,
    timing_error,
)

F_REF = 50e6
T_CLOCK = 2e-9
N = 10


def phase_modulated_edges(betas, cycles=20, start=1e-6):
    """Clock edges t_i = i*T + sum_k A_k sin(2 pi k f_ref i T), A_k = beta_k T / (2 pi)."""
    index = np.arange(cycles * N + 1)
    ideal = index * T_CLOCK
    edges = start + ideal
    for k, beta in betas.items():
        edges = edges + beta * T_CLOCK / (2 * np.pi) * np.sin(2 * np.pi * k * F_REF * ideal)
    return edges


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# wrdata files

def test_read_wrdata_names_and_values(tmp_path):
    path = write(
        tmp_path,
        " time            V(xtop.LO0)     i(vdd)         \n"
        " 0.00000000e+00  9.00000000e-01 -1.80000000e-03 \n"
        " 1.00000000e-13  9.00282743e-01 -1.70000000e-03 \n"
        " 2.00000000e-13  1.00000000e+00 -1.60000000e-03 \n",
    )
    data = read_wrdata(path)
    assert list(data.keys()) == ["time", "V(xtop.LO0)", "i(vdd)"]
    assert np.array_equal(data["time"], [0.0, 1e-13, 2e-13])
    assert np.array_equal(data["v(xtop.lo0)"], data["V(xtop.LO0)"])
    assert data["v(xtop.lo0)"][2] == 1.0
    assert data["i(vdd)"][0] == -1.8e-3
    assert "v(xtop.lo0)" in data
    with pytest.raises(MeasureError, match="no signal"):
        data["v(xtop.lo1)"]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("0.0 1.0\n1e-9 2.0\n", "header"),
        ("time v(a)\n0.0 1.0\n1e-9\n", "columns"),
        ("time v(a)\n0.0 1.0\n1e-9 abc\n", "non-numeric"),
        ("time v(a)\n0.0 1.0\n1e-9 nan\n", "NaN"),
        ("time v(a)\n0.0 1.0\n0.0 2.0\n", "increasing"),
        ("time v(a)\n0.0 1.0\n", "at least 2"),
        ("time v(a) V(A)\n0.0 1.0 1.0\n1e-9 2.0 2.0\n", "repeats"),
    ],
)
def test_read_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


# crossings

def test_crossings_of_sine():
    frequency = 100e6
    time = np.linspace(0.3e-9, 50e-9, 4001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    rises = crossing_times(time, wave, 0.9, "rise")
    falls = crossing_times(time, wave, 0.9, "fall")
    assert np.allclose(rises, np.arange(1, 5) * 10e-9, rtol=0, atol=1e-14)
    assert np.allclose(falls, np.arange(0, 5) * 10e-9 + 5e-9, rtol=0, atol=1e-14)


def test_crossings_of_trapezoid_with_samples_at_level():
    time = np.arange(12) * 1e-9
    wave = np.array([0, 0, 0.9, 1.8, 1.8, 0.9, 0, 0.9, 0.9, 1.8, 0.9, 1.8])
    assert np.allclose(crossing_times(time, wave, 0.9, "rise"), [2e-9, 7e-9], rtol=0, atol=1e-21)
    assert np.allclose(crossing_times(time, wave, 0.9, "fall"), [5e-9], rtol=0, atol=1e-21)


def test_crossings_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 1.2, 0.0])
    assert np.allclose(crossing_times(time, wave, 0.9, "rise"), [0.75e-9], rtol=0, atol=1e-21)
    assert np.allclose(crossing_times(time, wave, 0.9, "fall"), [1.25e-9], rtol=0, atol=1e-21)


def test_crossings_reject_bad_input():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="edge"):
        crossing_times(time, [0.0, 1.0, 0.0], 0.5, "up")
    with pytest.raises(MeasureError, match="NaN"):
        crossing_times(time, [0.0, np.nan, 0.0], 0.5)
    with pytest.raises(MeasureError, match="samples"):
        crossing_times(time, [0.0, 1.0], 0.5)


# frequency and timing

def test_mean_frequency():
    edges = 3e-9 + np.arange(101) * T_CLOCK
    assert mean_frequency(edges) == pytest.approx(500e6, rel=1e-12)
    edges[50:] += 1e-9
    assert mean_frequency(edges, start=104e-9, stop=1e-6) == pytest.approx(500e6, rel=1e-12)


def test_mean_frequency_too_few_edges():
    with pytest.raises(MeasureError, match="at least 2"):
        mean_frequency([1e-9])
    with pytest.raises(MeasureError, match="at least 2"):
        mean_frequency(np.arange(10) * T_CLOCK, start=1.1e-9, stop=2.9e-9)


def test_timing_error():
    residuals = 1e-12 * np.array([1.0, -1.0, 0.0, -1.0, 1.0])
    edges = 5e-9 + np.arange(5) * T_CLOCK + residuals
    period, errors = timing_error(edges)
    assert period == pytest.approx(T_CLOCK, rel=1e-9)
    assert np.allclose(errors, residuals, rtol=0, atol=1e-18)
    with pytest.raises(MeasureError, match="at least 3"):
        timing_error([0.0, 1e-9])


# reference spur

def test_spur_known_level():
    level, harmonic = spur_dbc(phase_modulated_edges({1: 0.02}), F_REF)
    assert level == pytest.approx(-40.0, abs=0.2)
    assert harmonic == 1


@pytest.mark.parametrize("first, second, expected", [(0.02, 0.006, 1), (0.006, 0.02, 2)])
def test_spur_picks_largest_harmonic(first, second, expected):
    level, harmonic = spur_dbc(phase_modulated_edges({1: first, 2: second}), F_REF, cycles=10)
    assert level == pytest.approx(-40.0, abs=0.02)
    assert harmonic == expected


def test_spur_clock_slightly_fast():
    # a clock 10 ppm fast with 0.2 ps of timing noise: the harmonic at half the clock must stay well posed
    edges = phase_modulated_edges({1: 0.006})
    edges = edges[0] + (edges - edges[0]) * (1 - 10e-6)
    edges = edges + np.random.default_rng(1).normal(0, 0.2e-12, edges.size)
    level, harmonic = spur_dbc(edges, F_REF, cycles=10)
    assert level == pytest.approx(20 * np.log10(0.003), abs=0.5)
    assert harmonic == 1


def test_spur_alternation_at_half_clock():
    # every other edge 1% of a radian late: both sidebands at half the clock, -40 dBc each
    edges = phase_modulated_edges({})
    edges = edges + 0.02 * T_CLOCK / (2 * np.pi) * (-1.0) ** np.arange(edges.size)
    level, harmonic = spur_dbc(edges, F_REF, cycles=10)
    assert level == pytest.approx(-40.0, abs=0.1)
    assert harmonic == N // 2


def test_spur_clean_clock():
    level, _ = spur_dbc(phase_modulated_edges({}), F_REF)
    assert level < -150


def test_spur_too_few_reference_cycles():
    with pytest.raises(MeasureError, match="at least 10"):
        spur_dbc(phase_modulated_edges({1: 0.02}, cycles=9), F_REF)
    with pytest.raises(MeasureError, match="at least 10"):
        spur_dbc(phase_modulated_edges({1: 0.02}), F_REF, cycles=9)
    with pytest.raises(MeasureError, match="hold 20"):
        spur_dbc(phase_modulated_edges({1: 0.02}), F_REF, cycles=21)


# power

def test_average_power():
    time = np.linspace(0, 10e-9, 11)
    current = np.linspace(0, 2e-3, 11)
    assert average_power(time, current, 1.8, 2.5e-9, 7.5e-9) == pytest.approx(1.8e-3, rel=1e-12)
    assert average_power(time, current, np.full(11, 1.2), 0.0, 10e-9) == pytest.approx(1.2e-3, rel=1e-12)


def test_average_power_rejects_bad_window_and_sign():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, 1e-3)
    with pytest.raises(MeasureError, match="outside"):
        average_power(time, current, 1.8, 5e-9, 11e-9)
    with pytest.raises(MeasureError, match="samples"):
        average_power(time, current, 1.8, 5.2e-9, 5.8e-9)
    with pytest.raises(MeasureError, match="not positive"):
        average_power(time, -current, 1.8, 0.0, 10e-9)


# phase errors

@pytest.mark.parametrize("offset, expected", [(0.3e-9, 0.3e-9), (-0.3e-9, -0.3e-9), (1.4e-9, -0.6e-9)])
def test_phase_errors_sign_and_nearest_edge(offset, expected):
    ref_edges = 10e-9 + np.arange(5) * 20e-9
    clock_edges = offset + np.arange(60) * T_CLOCK
    assert np.allclose(phase_errors(ref_edges, clock_edges), expected, rtol=0, atol=1e-18)


def test_phase_errors_without_nearby_clock_edge():
    clock_edges = np.arange(20) * T_CLOCK
    with pytest.raises(MeasureError, match="half a clock period"):
        phase_errors([10e-9, 60e-9], clock_edges)


# lock decision

def lock_case(ppm_offset=0.0, errors=None):
    ref_edges = 1e-9 + np.arange(21) / F_REF
    clock_edges = 1e-9 + np.arange(201) * T_CLOCK / (1 + ppm_offset * 1e-6)
    if errors is None:
        errors = np.full(20, 5e-12)
    return lock_decision(clock_edges, ref_edges, N, np.asarray(errors))


def test_lock_when_exact():
    result = lock_case()
    assert result["locked"] == 1
    assert abs(result["freq_error_ppm"]) < 1e-6
    assert result["error_spread_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["final_error_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("offset", [200.0, -200.0])
def test_unlocked_when_frequency_off(offset):
    result = lock_case(ppm_offset=offset)
    assert result["locked"] == 0
    assert result["freq_error_ppm"] == pytest.approx(offset, rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_unlocked_when_errors_still_move(direction):
    errors = 20e-12 + direction * np.linspace(0, 10e-12, 10)
    result = lock_case(errors=np.concatenate((np.zeros(10), errors)))
    assert result["locked"] == 0
    assert result["error_spread_ps"] == pytest.approx(10.0)
    assert result["final_error_ps"] == pytest.approx(20.0 + 10.0 * direction)


def test_lock_uses_only_last_cycles_of_errors():
    errors = np.concatenate((np.full(10, 300e-12), 4e-12 + np.linspace(0, 2e-12, 10)))
    result = lock_case(errors=errors)
    assert result["locked"] == 1
    assert result["error_spread_ps"] == pytest.approx(2.0)
    assert result["final_error_ps"] == pytest.approx(6.0)


def test_lock_too_few_reference_cycles():
    ref_edges = np.arange(10) / F_REF
    clock_edges = np.arange(100) * T_CLOCK
    with pytest.raises(MeasureError, match="at least 11"):
        lock_decision(clock_edges, ref_edges, N, np.zeros(10))
    with pytest.raises(MeasureError, match="at least 10"):
        lock_decision(clock_edges, np.arange(11) / F_REF, N, np.zeros(9))


def test_pulse_count_runs_around_the_loop():
    one = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.8, 1.8]
    wrapped = [1.8, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.8]
    two = [1.8, 1.8, 0, 0, 0, 0, 1.8, 1.8, 0, 0, 0, 0]
    assert pulse_count(one, 0.9) == 1
    assert pulse_count(wrapped, 0.9) == 1
    assert pulse_count(two, 0.9) == 2
    assert pulse_count([0.0] * 12, 0.9) == 0


def test_pulse_count_refuses_bad_levels():
    with pytest.raises(MeasureError):
        pulse_count([1.8] * 12, 0.9)
    with pytest.raises(MeasureError):
        pulse_count([0.0, float("nan"), 1.8], 0.9)


def test_band_overlaps_known_bands():
    # band 1 reaches 5% above band 0's low end, band 2 falls 2% short of band 1's
    low = [100.0, 90.0, 80.0]
    high = [120.0, 105.0, 88.2]
    overlaps = band_overlaps(low, high)
    assert overlaps == pytest.approx([5.0, -2.0])


def test_least_overlap_in_both_orders():
    # the short overlap first, then last
    assert least_overlap([100.0, 90.0, 80.0], [120.0, 101.0, 95.0]) == (0, pytest.approx(1.0))
    assert least_overlap([100.0, 90.0, 80.0], [120.0, 110.0, 90.9]) == (1, pytest.approx(1.0))


def test_band_overlaps_refuses_bad_bands():
    with pytest.raises(MeasureError):
        band_overlaps([100.0, 90.0], [120.0])
    with pytest.raises(MeasureError):
        band_overlaps([100.0, 90.0], [90.0, 105.0])


def ring_edges(period, stages=12, start=0.0, cycles=6):
    """Rising edges of every tap of an ideal ring."""
    return [start + period * (k / stages + np.arange(cycles)) for k in range(stages)]


def test_window_period_known_ring():
    edges = ring_edges(2e-9, start=0.3e-9)
    assert measure.window_period(edges, 3.1e-9, 6e-9) == pytest.approx(2e-9, rel=1e-9)


def test_window_period_takes_the_settled_cycle():
    slow = ring_edges(3e-9, cycles=2)
    fast = ring_edges(1.5e-9, start=6e-9, cycles=4)
    edges = [np.concatenate([a, b]) for a, b in zip(slow, fast)]
    assert measure.window_period(edges, 0.1e-9, 6e-9) == pytest.approx(3e-9, rel=1e-9)
    assert measure.window_period(edges, 6.05e-9, 9e-9) == pytest.approx(1.5e-9, rel=1e-9)


def test_window_period_short_window_fails():
    edges = ring_edges(2e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_period(edges, 1e-9, 2.5e-9)


def test_window_period_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_period([[1e-9, 3e-9]], 0, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_period(ring_edges(2e-9), 5e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_period(ring_edges(2e-9), 20e-9, 30e-9)


def test_rises_between_counts_one_pulse_a_period():
    period = 1e-9
    taps = [np.arange(20) * period + k * period / 12 for k in range(12)]
    assert measure.rises_between(taps, 5e-9, 6e-9) == 12
    # a second pulse half a period later doubles the count
    doubled = [np.sort(np.concatenate((edges, edges + period / 2))) for edges in taps]
    assert measure.rises_between(doubled, 5e-9, 6e-9) == 24


def test_rises_between_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.rises_between([np.arange(3)], 0, 1)
    with pytest.raises(MeasureError):
        measure.rises_between([np.arange(3), np.arange(3)], 2, 1)
    with pytest.raises(MeasureError):
        measure.rises_between([np.array([0.0, np.nan]), np.arange(3)], 0, 1)


def test_high_time_known_width_and_order():
    rises = np.array([1.0, 3.0, 5.0]) * 1e-9
    falls = np.array([1.4, 3.6, 5.4]) * 1e-9
    assert measure.high_time(rises, falls, 2e-9) == pytest.approx(0.6e-9)
    assert measure.high_time(rises, falls, 0.0) == pytest.approx(0.4e-9)
    # swapped edges measure the low time instead, which differs
    assert measure.high_time(falls, rises, 2e-9) == pytest.approx(1.4e-9)


def test_high_time_missing_edges_fail():
    with pytest.raises(MeasureError):
        measure.high_time(np.array([1.0]), np.array([0.5]), 0.0)
    with pytest.raises(MeasureError):
        measure.high_time(np.array([1.0]), np.array([2.0]), 1.5)
    with pytest.raises(MeasureError):
        measure.high_time("garbled", np.array([2.0]), 0.0)


# correction towards lock

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_corrects_toward_either_side(sign):
    errors = sign * 25e-12 * np.exp(-np.arange(11) / 3.0) + 2e-12
    assert corrects_toward(errors, 2e-12, sign * 1e-3)


def test_corrects_toward_wrong_control_sign():
    errors = 25e-12 * np.exp(-np.arange(11) / 3.0)
    assert not corrects_toward(errors, 0.0, -1e-3)


def test_corrects_toward_error_growing():
    errors = 25e-12 * (1 + 0.1 * np.arange(11))
    assert not corrects_toward(errors, 0.0, 1e-3)


def test_corrects_toward_overshoot_past_target():
    errors = np.array([10e-12, 0.0, -12e-12])
    assert not corrects_toward(errors, 0.0, 1e-3)
    assert corrects_toward(errors[:2], 0.0, 1e-3)


def test_corrects_toward_slow_but_right():
    errors = 25e-12 * (1 - 0.04 * np.arange(11))
    assert corrects_toward(errors, 0.0, 1e-3)


def test_corrects_toward_garbled():
    with pytest.raises(MeasureError):
        corrects_toward([1e-12, float("nan")], 0.0, 1e-3)
    with pytest.raises(MeasureError):
        corrects_toward([0.0, 0.0], 0.0, 1e-3)
    with pytest.raises(MeasureError):
        corrects_toward([1e-12, 0.0], 0.0, float("nan"))


# step error against the model

def test_step_error_known_answer():
    model = 25e-12 * np.exp(-np.arange(11) / 3.0)
    transistor = model + 5e-12 * (np.arange(11) == 4)
    assert step_error_pct(model, transistor, 0.0) == pytest.approx(20.0)


def test_step_error_ignores_start_offset():
    model = 25e-12 * np.exp(-np.arange(11) / 3.0)
    assert step_error_pct(model, model + 3e-12, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_step_error_catches_double_gain_and_sign():
    model = 25e-12 * np.exp(-np.arange(11) / 3.0)
    faster = 25e-12 * np.exp(-np.arange(11) / 1.5)
    assert step_error_pct(model, faster, 0.0) > 20
    assert step_error_pct(model, -model, 0.0) > 150


def test_step_error_step_from_settled_value():
    model = 10e-12 + 20e-12 * np.exp(-np.arange(11) / 3.0)
    transistor = model + 2e-12 * (np.arange(11) == 10)
    assert step_error_pct(model, transistor, 10e-12) == pytest.approx(10.0)


def test_step_error_garbled():
    model = 25e-12 * np.exp(-np.arange(11) / 3.0)
    with pytest.raises(MeasureError):
        step_error_pct(model, model[:-1], 0.0)
    with pytest.raises(MeasureError):
        step_error_pct(model, np.where(np.arange(11) == 3, np.nan, model), 0.0)
    with pytest.raises(MeasureError):
        step_error_pct(model, model, model[0])


# rise time

def ramp_train(rise, period=2e-9, count=5, vdd=1.8):
    t = np.arange(0, count * period, 1e-12)
    phase = (t % period) / rise
    v = vdd * np.clip(phase, 0, 1) * ((t % period) < period / 2)
    return t, v


@pytest.mark.parametrize("rise", [50e-12, 100e-12])
def test_rise_time_of_ramps(rise):
    t, v = ramp_train(rise)
    assert rise_time(t, v, 0.18, 1.62) == pytest.approx(0.8 * rise, rel=0.03)


def test_rise_time_ignores_falls():
    t, v = ramp_train(80e-12)
    assert rise_time(t, v, 0.18, 1.62) == pytest.approx(64e-12, rel=0.03)
    assert rise_time(t, 1.8 - v, 0.18, 1.62) == pytest.approx(0.0, abs=2e-12)


def test_rise_time_garbled():
    t, v = ramp_train(80e-12)
    with pytest.raises(MeasureError):
        rise_time(t, v, 1.62, 0.18)
    with pytest.raises(MeasureError):
        rise_time(t, np.full_like(t, 0.5), 0.18, 1.62)


def test_median_delay_known_answer_and_order():
    first = np.arange(10) * 2e-9
    second = first + 200e-12
    second[4] += 60e-12
    assert measure.median_delay(first, second, 1e-9, 1e-9) == pytest.approx(200e-12, abs=1e-15)
    # swapped, every pair spans most of a period, beyond the span allowed
    with pytest.raises(MeasureError):
        measure.median_delay(second, first, 1e-9, 1e-9)


def test_median_delay_rejects_too_few_pairs_and_garbled_edges():
    first = np.array([0.0, 2e-9, 4e-9])
    with pytest.raises(MeasureError):
        measure.median_delay(first, first + 100e-12, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        measure.median_delay([0.0, 2e-9, 1e-9, 4e-9], first, 0, 1e-9)
    with pytest.raises(MeasureError):
        measure.median_delay(first, [float("nan")], 0, 1e-9)
