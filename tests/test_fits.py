"""Block fit tests"""

import math

import numpy as np
import pytest

import fits
from fits import FitError


def trapezoid_train(period, rise, fall, width, vdd, cycles=6, step=1e-12, delay=0.3e-9):
    """Pulse train with linear edges, width measured at mid-rail."""
    time = np.arange(0, cycles * period, step)
    phase = (time - delay) % period
    top = width - (rise + fall) / 2
    volts = np.where(phase < rise, phase / rise,
                     np.where(phase < rise + top, 1.0,
                              np.where(phase < rise + top + fall, 1 - (phase - rise - top) / fall, 0.0)))
    return time, vdd * volts


def test_tuning_point_of_a_known_quadratic():
    volts = np.array([0.75, 0.85, 0.95, 1.05])
    law = lambda v: 480e6 + 90e6 * (v - 0.9) + 150e6 * (v - 0.9) ** 2
    fit = fits.tuning_point(volts, law(volts), 500e6)
    root = 0.9 + (-90e6 + math.sqrt(90e6**2 + 4 * 150e6 * 20e6)) / (2 * 150e6)
    assert fit["vtune"] == pytest.approx(root, abs=1e-6)
    assert fit["kv"] == pytest.approx(90e6 + 2 * 150e6 * (root - 0.9), rel=1e-6)
    assert fit["kv_rel"] == pytest.approx(fit["kv"] / 500e6, rel=1e-12)


def test_tuning_point_of_a_falling_curve_has_negative_gain():
    volts = np.array([0.8, 0.9, 1.0])
    fit = fits.tuning_point(volts, 500e6 - 100e6 * (volts - 0.9), 505e6)
    assert fit["kv"] == pytest.approx(-100e6, rel=1e-6)
    assert fit["vtune"] == pytest.approx(0.85, abs=1e-6)


def test_tuning_point_rejects_garbled_points():
    with pytest.raises(FitError):
        fits.tuning_point([0.9, 0.8, 1.0], [500e6, 490e6, 510e6], 500e6)
    with pytest.raises(FitError):
        fits.tuning_point([0.8, 0.9], [490e6, 500e6], 500e6)
    with pytest.raises(FitError):
        fits.tuning_point([0.8, 0.9, 1.0], [490e6, float("nan"), 510e6], 500e6)


def test_one_period_edges_and_width():
    time, volts = trapezoid_train(2e-9, 80e-12, 50e-12, 500e-12, 1.8)
    tap = fits.one_period(time, volts, 1.8, 1e-9, 12e-9)
    assert tap["period"] == pytest.approx(2e-9, rel=1e-6)
    assert tap["rise"] == pytest.approx(0.8 * 80e-12, abs=0.5e-12)
    assert tap["fall"] == pytest.approx(0.8 * 50e-12, abs=0.5e-12)
    assert tap["width"] == pytest.approx(500e-12, abs=0.5e-12)
    assert tap["volts"][0] == tap["volts"][-1] == 0


def test_one_period_of_a_pulse_wider_than_half_a_period():
    time, volts = trapezoid_train(1.54e-9, 80e-12, 50e-12, 780e-12, 1.8)
    tap = fits.one_period(time, volts, 1.8, 1e-9, 12e-9)
    assert tap["period"] == pytest.approx(1.54e-9, rel=1e-6)
    assert tap["width"] == pytest.approx(780e-12, abs=0.5e-12)
    assert tap["rise"] == pytest.approx(0.8 * 80e-12, abs=0.5e-12)
    assert tap["volts"][0] == tap["volts"][-1] == 0


def test_one_period_needs_edges():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(FitError):
        fits.one_period(time, np.zeros(time.size), 1.8, 0, 10e-9)


def test_resistor_path_finds_the_series_chain():
    resistors = [("xra", "sa", "rm", 0.35, 100), ("xrb", "rm", "sb", 0.35, 100), ("xother", "sa", "vss", 1, 1)]
    path = fits.resistor_path(resistors, "sa", "sb")
    assert [r[0] for r in path] == ["xra", "xrb"]
    assert fits.resistor_path(resistors, "sa", "nowhere") == []


def test_charges_of_a_square_current():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where((time % 20e-9) < 5e-9, 2e-6, -1e-6)
    charge = fits.charges(time, current, [0, 20e-9, 40e-9])
    expected = 2e-6 * 5e-9 - 1e-6 * 15e-9
    assert charge == pytest.approx([expected, expected], rel=1e-3)
    with pytest.raises(FitError):
        fits.charges(time, current, [0, 50e-9])


def test_source_offsets_follow_the_sources():
    samples = 10e-9 + np.arange(8) * 19.99e-9 + 15e-12
    edges = 1e-9 + np.arange(90) * 2e-9 + 40e-12
    offsets = fits.source_offsets(samples, edges, 10e-9, 19.99e-9, 1e-9, 2e-9)
    assert np.diff(offsets) == pytest.approx(np.full(7, 10e-12), abs=1e-15)


def sampler_case(slope=8e9, gm=4.8e-6, tau=0.5e-9, zero=-150e-12, v0=0.9):
    offsets = zero + np.arange(-10, 11) * 10e-12
    held = v0 - slope * (offsets - zero)
    charge = gm * tau * (v0 - held)
    return offsets, charge, np.full(offsets.size, tau), held, np.full(offsets.size, 4e-4)


def test_sampler_figures_of_a_linear_sampler():
    result = fits.sampler_figures(*sampler_case())
    assert result["slope"] == pytest.approx(8e9, rel=1e-6)
    assert result["gm"] == pytest.approx(4.8e-6, rel=1e-6)
    assert result["tau"] == pytest.approx(0.5e-9, rel=1e-9)
    assert result["zero_offset"] == pytest.approx(-150e-12, abs=1e-15)
    assert result["charge_slope"] == pytest.approx(8e9 * 4.8e-6 * 0.5e-9, rel=1e-6)
    assert result["gm_low_pct"] == pytest.approx(100, abs=1e-6)
    assert result["gm_high_pct"] == pytest.approx(100, abs=1e-6)


def test_sampler_figures_see_a_compressed_side():
    offsets, charge, tau, held, gm_pair = sampler_case()
    charge = np.where(charge < 0, 0.5 * charge, charge)
    result = fits.sampler_figures(offsets, charge, tau, held, gm_pair)
    assert result["gm_low_pct"] < 80
    assert result["gm_high_pct"] > 110


def test_sampler_figures_are_order_free():
    case = sampler_case()
    reversed_case = [values[::-1] for values in case]
    assert fits.sampler_figures(*reversed_case)["gm"] == pytest.approx(fits.sampler_figures(*case)["gm"])


def test_sampler_with_the_wrong_sign_fails():
    offsets, charge, tau, held, gm_pair = sampler_case()
    with pytest.raises(FitError):
        fits.sampler_figures(offsets, -charge, tau, held, gm_pair)
    with pytest.raises(FitError):
        fits.sampler_figures(offsets, charge, tau, held[::-1], gm_pair)


def test_sampler_without_a_zero_fails():
    offsets, charge, tau, held, gm_pair = sampler_case()
    with pytest.raises(FitError):
        fits.sampler_figures(offsets, np.abs(charge) + 1e-18, tau, held, gm_pair)


def pump_case(up=20e-6, down=18e-6, zone_up=3.1e-9, zone_down=3.6e-9):
    offsets = np.arange(-9, 10) * 1e-9
    charge = np.where(offsets > zone_up, up * (offsets - zone_up), 0.0)
    charge = np.where(-offsets > zone_down, -down * (-offsets - zone_down), charge)
    return offsets, charge


def test_dead_zone_of_a_known_pump():
    result = fits.dead_zone(*pump_case(), floor=2e-9)
    assert result["current_up"] == pytest.approx(20e-6, rel=1e-6)
    assert result["current_down"] == pytest.approx(18e-6, rel=1e-6)
    assert result["dead_zone_up"] == pytest.approx(3.1e-9, rel=1e-6)
    assert result["dead_zone_down"] == pytest.approx(3.6e-9, rel=1e-6)
    assert result["leak"] == 0


def test_dead_zone_sees_leak_below_the_floor():
    offsets, charge = pump_case()
    charge = charge + np.where(np.abs(offsets) <= 1e-9, 0.5e-15, 0)
    assert fits.dead_zone(offsets, charge, floor=2e-9)["leak"] == pytest.approx(0.5e-15)


def test_dead_zone_with_a_swapped_pump_fails():
    offsets, charge = pump_case()
    with pytest.raises(FitError):
        fits.dead_zone(offsets, -charge, floor=2e-9)
    with pytest.raises(FitError):
        fits.dead_zone(offsets[:3], charge[:3], floor=2e-9)


def test_filter_values_of_a_known_filter():
    frequencies = np.logspace(3, 9, 121)
    impedance = fits.filter_impedance(frequencies, 50e3, 13e-12, 0.52e-12)
    result = fits.filter_values(frequencies, impedance)
    assert result["r"] == pytest.approx(50e3, rel=1e-4)
    assert result["c1"] == pytest.approx(13e-12, rel=1e-4)
    assert result["c2"] == pytest.approx(0.52e-12, rel=1e-4)


def test_filter_values_of_a_resistor_fail():
    frequencies = np.logspace(3, 9, 121)
    with pytest.raises(FitError):
        fits.filter_values(frequencies, np.full(frequencies.size, 50e3 + 0j))


def shared_sweep(slope=7.5e9, gm=5.2e-6, tau=0.52e-9, zero=-150e-12, x0=0.9, hold=0.73, window=0.62,
                 droop=-0.013, pairs=19):
    """Offsets sampled twice each, the held node sharing charge with the hold capacitor, in time order."""
    offsets = zero + 10e-12 * (np.arange(2 * pairs) // 2 - pairs // 2)
    sampled = x0 - slope * (offsets - zero)
    before = np.empty(offsets.size)
    before[0] = x0
    for n in range(offsets.size - 1):
        before[n + 1] = before[n] + hold * (sampled[n] - before[n]) + droop
    charge = -gm * tau * ((1 - window) * before + window * sampled - x0)
    return offsets, sampled, before, charge, np.full(offsets.size, tau)


def test_hold_fit_of_a_known_sharing():
    result = fits.hold_fit(*shared_sweep())
    assert result["slope"] == pytest.approx(7.5e9, rel=1e-6)
    assert result["gm"] == pytest.approx(5.2e-6, rel=1e-6)
    assert result["hold_share"] == pytest.approx(0.73, rel=1e-6)
    assert result["window_share"] == pytest.approx(0.62, rel=1e-6)
    assert result["droop"] == pytest.approx(-0.013, rel=1e-6)
    assert result["held_zero"] == pytest.approx(0.9, abs=1e-9)
    assert result["zero_offset"] == pytest.approx(-150e-12, abs=1e-15)


def test_hold_fit_tells_the_shares_apart_both_ways():
    low = fits.hold_fit(*shared_sweep(hold=0.55, window=0.8))
    high = fits.hold_fit(*shared_sweep(hold=0.8, window=0.55))
    assert (low["hold_share"], low["window_share"]) == pytest.approx((0.55, 0.8), rel=1e-6)
    assert (high["hold_share"], high["window_share"]) == pytest.approx((0.8, 0.55), rel=1e-6)


def test_hold_fit_of_a_steady_ramp_fails():
    # one offset per cycle: the step from held to sample stays constant, so the shares cannot be told apart
    offsets = -150e-12 + 10e-12 * np.arange(-10, 11)
    sampled = 0.9 - 7.5e9 * (offsets + 150e-12)
    before = sampled + 0.1
    charge = -5.2e-6 * 0.52e-9 * (0.4 * before + 0.6 * sampled - 0.9)
    with pytest.raises(FitError):
        fits.hold_fit(offsets, sampled, before, charge, np.full(offsets.size, 0.52e-9))


def test_hold_fit_with_a_wrong_sign_or_garbled_input_fails():
    offsets, sampled, before, charge, tau = shared_sweep()
    with pytest.raises(FitError):
        fits.hold_fit(offsets, sampled, before, -charge, tau)
    with pytest.raises(FitError):
        fits.hold_fit(offsets, sampled[::-1], before, charge, tau)
    garbled = sampled.copy()
    garbled[5] = float("nan")
    with pytest.raises(FitError):
        fits.hold_fit(offsets, garbled, before, charge, tau)
    with pytest.raises(FitError):
        fits.hold_fit(offsets[:-1], sampled, before, charge, tau)


def test_planned_offsets_follow_uneven_references():
    references = 10.5e-9 + np.arange(8) * 20e-9 - 20e-12 * (np.arange(8) // 2)
    samples = references + 15e-12
    edges = 1e-9 + np.arange(90) * 2e-9 + 40e-12
    offsets = fits.planned_offsets(samples, edges, references, 1e-9, 2e-9)
    assert np.diff(offsets) == pytest.approx([0, 20e-12, 0, 20e-12, 0, 20e-12, 0], abs=1e-15)
    with pytest.raises(FitError):
        fits.planned_offsets(samples[:-1], edges, references, 1e-9, 2e-9)


def settling_edges(period=2e-9, excess=(0.004, 0.0015, 0.0002, 0.0), count=12, start=5e-9):
    """Edges of a ring whose first periods run long by the given shares, then steady."""
    periods = [period * (1 + (excess[k] if k < len(excess) else 0.0)) for k in range(count)]
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_settled_frequency_reads_the_last_means():
    read = fits.settled_frequency(settling_edges(), 3, 50e-6, 3)
    assert read["frequency"] == pytest.approx(500e6, rel=1e-9)
    assert read["drift"] == pytest.approx(0, abs=1e-9)
    assert (read["first"], read["last"]) == (7, 12)


def test_settled_frequency_sees_a_drift_either_way():
    slow = settling_edges(excess=[0.001 - 1e-4 * k for k in range(12)])
    fast = settling_edges(excess=[-0.001 + 1e-4 * k for k in range(12)])
    with pytest.raises(FitError, match="drift"):
        fits.settled_frequency(slow, 3, 50e-6, 3)
    with pytest.raises(FitError, match="drift"):
        fits.settled_frequency(fast, 3, 50e-6, 3)
    # a drift of 1e-4 a cycle between means three cycles apart is 300 ppm, read with its sign
    assert fits.settled_frequency(slow, 3, 1e-3, 3)["drift"] == pytest.approx(3e-4, rel=0.01)
    assert fits.settled_frequency(fast, 3, 1e-3, 3)["drift"] == pytest.approx(-3e-4, rel=0.01)


def test_settled_frequency_needs_cycles_and_clean_edges():
    with pytest.raises(FitError):
        fits.settled_frequency(settling_edges(count=8), 3, 50e-6, 3)
    with pytest.raises(FitError):
        fits.settled_frequency(settling_edges()[::-1], 3, 50e-6, 3)
    garbled = settling_edges()
    garbled[4] = float("nan")
    with pytest.raises(FitError):
        fits.settled_frequency(garbled, 3, 50e-6, 3)
    with pytest.raises(FitError):
        fits.settled_frequency(settling_edges(), 0, 50e-6, 3)


def test_hold_fit_names_the_last_sample_it_reads():
    # offsets k // 2 - 9 steps of 10 ps from the zero: samples 12 to 25 lie within 30 ps
    assert fits.hold_fit(*shared_sweep())["last_close"] == 25
    # four pairs fewer before the zero: the same span four pairs earlier
    assert fits.hold_fit(*shared_sweep(pairs=11))["last_close"] == 17
    # within 20 ps: samples 14 to 23
    assert fits.hold_fit(*shared_sweep(), near=20e-12)["last_close"] == 23


def tied_sweep(rounding):
    """A sweep whose charge changes sign between the two samples of one offset, those offsets apart by rounding."""
    offsets, sampled, before, _, tau = shared_sweep()
    charge = -5.2e-6 * 0.52e-9 * ((1 - 0.62) * before + 0.62 * sampled - 0.905)
    return offsets + rounding * (-1.0) ** np.arange(offsets.size), sampled, before, charge, tau


def test_hold_fit_does_not_hang_on_rounding_of_equal_offsets():
    # the zero falls on the offset of samples 18 and 19, so samples 12, 13, 24 and 25 lie exactly 30 ps away
    exact = fits.hold_fit(*tied_sweep(0.0))
    for rounding in (1e-22, -1e-22):
        result = fits.hold_fit(*tied_sweep(rounding))
        assert result["last_close"] == 25
        for key in ("slope", "gm", "hold_share", "window_share", "zero_offset"):
            assert result[key] == pytest.approx(exact[key], rel=1e-9, abs=1e-20)


def test_sampler_figures_keep_time_order_within_equal_offsets():
    offsets, sampled, before, charge, tau = tied_sweep(0.0)
    settled = fits.hold_fit(offsets, sampled, before, charge, tau)
    held = before
    gm_pair = np.full(offsets.size, 4.5e-4)
    figures = [fits.sampler_figures(offsets + r * (-1.0) ** np.arange(offsets.size), charge, tau, held, gm_pair,
                                    settled=settled) for r in (1e-22, -1e-22)]
    assert figures[0]["gm_low_pct"] == pytest.approx(figures[1]["gm_low_pct"], rel=1e-12)
    assert figures[0]["gm_pair"] == figures[1]["gm_pair"]
