"""Linear loop tests"""

import math

import numpy as np
import pytest

import loop_linear
from loop_linear import LoopError, bandwidth, crossover, gain_constant, loop_figures, peaking_db, transfer


def second_order(zeta, natural_hz, frequencies):
    """H(s) = wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * math.pi * natural_hz
    s = 2j * math.pi * frequencies
    return wn**2 / (s**2 + 2 * zeta * wn * s + wn**2)


def exact_bandwidth(zeta, natural_hz):
    return natural_hz * math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2))


FREQUENCIES = np.logspace(3, 9, 6000)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 1.0])
def test_bandwidth_of_second_order(zeta):
    closed = second_order(zeta, 2e6, FREQUENCIES)
    assert bandwidth(FREQUENCIES, closed) == pytest.approx(exact_bandwidth(zeta, 2e6), rel=1e-3)


@pytest.mark.parametrize("zeta", [0.2, 0.4])
def test_peaking_of_second_order(zeta):
    closed = second_order(zeta, 2e6, FREQUENCIES)
    exact = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta**2)))
    assert peaking_db(closed) == pytest.approx(exact, abs=0.01)


def test_no_peaking_when_overdamped():
    assert peaking_db(second_order(1.0, 2e6, FREQUENCIES)) == 0.0


def test_bandwidth_needs_a_fall():
    flat = np.ones(FREQUENCIES.size)
    with pytest.raises(LoopError):
        bandwidth(FREQUENCIES, flat)


def test_bandwidth_rejects_garbled_input():
    closed = second_order(0.5, 2e6, FREQUENCIES)
    with pytest.raises(LoopError):
        bandwidth(FREQUENCIES[::-1], closed)
    with pytest.raises(LoopError):
        bandwidth(FREQUENCIES, closed[:-1])
    garbled = closed.copy()
    garbled[10] = np.nan
    with pytest.raises(LoopError):
        bandwidth(FREQUENCIES, garbled)


def test_crossover_of_an_integrator():
    # L = wc / s crosses at wc / 2 pi with 90 degrees of margin
    loop = 2 * math.pi * 1e6 / (2j * math.pi * FREQUENCIES)
    frequency, margin = crossover(FREQUENCIES, loop)
    assert frequency == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_gain_constant_is_the_product():
    params = loop_linear.nominal()
    expected = 8e9 * 4.8e-6 * (0.5e-9 / 20e-9) * 40e3 * 0.2
    assert gain_constant(params) == pytest.approx(expected, rel=1e-12)


def test_nominal_loop_matches_the_budget():
    figures = loop_figures(loop_linear.nominal())
    assert figures["crossover_hz"] == pytest.approx(1.18e6, rel=0.02)
    assert figures["bandwidth_hz"] == pytest.approx(1.89e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(60.8, abs=0.5)
    assert figures["zero_hz"] == pytest.approx(1 / (2 * math.pi * 40e3 * 13e-12), rel=1e-9)


def test_twice_the_gain_moves_the_crossover_up():
    low = loop_figures(loop_linear.nominal())
    params = dict(loop_linear.nominal(), gm_s=2 * 4.8e-6)
    high = loop_figures(params)
    assert 1.6 < high["crossover_hz"] / low["crossover_hz"] < 2.1


def test_closed_and_error_add_to_one():
    paths = transfer(loop_linear.nominal(), FREQUENCIES)
    assert np.allclose(paths["closed"] + paths["error"], 1)
    assert abs(paths["closed"][0]) == pytest.approx(1, abs=1e-4)
    assert abs(paths["error"][-1]) == pytest.approx(1, abs=0.05)


def test_longer_delay_costs_phase_margin():
    short = loop_figures(dict(loop_linear.nominal(), delay_s=1e-9))
    long = loop_figures(dict(loop_linear.nominal(), delay_s=20e-9))
    assert long["phase_margin_deg"] < short["phase_margin_deg"] - 5


def test_missing_or_bad_params_fail():
    params = loop_linear.nominal()
    del params["r_ohm"]
    with pytest.raises(LoopError):
        transfer(params, FREQUENCIES)
    with pytest.raises(LoopError):
        transfer(dict(loop_linear.nominal(), c1_f=-1e-12), FREQUENCIES)
    with pytest.raises(LoopError):
        transfer(dict(loop_linear.nominal(), gain=1), FREQUENCIES)
    with pytest.raises(LoopError):
        transfer(dict(loop_linear.nominal(), tau_s="0.5n"), FREQUENCIES)


def test_hold_transfer_is_one_at_dc_and_without_sharing():
    params = dict(loop_linear.nominal(), hold_share=0.6, window_share=0.66)
    assert abs(loop_linear.hold_transfer(params, np.array([1e-3j]))[0]) == pytest.approx(1, abs=1e-6)
    s = 2j * math.pi * np.array([1e5, 3e6, 2.5e7])
    assert np.allclose(loop_linear.hold_transfer(dict(loop_linear.nominal(), hold_share=1.0), s), 1)


def test_hold_transfer_at_half_the_reference():
    # z = -1 at f_ref / 2: (2b - a) / (2 - a)
    params = dict(loop_linear.nominal(), hold_share=0.6, window_share=0.7)
    value = loop_linear.hold_transfer(params, np.array([1j * math.pi * 50e6]))[0]
    assert value.real == pytest.approx(0.8 / 1.4, rel=1e-9)
    assert abs(value.imag) < 1e-9


def test_window_share_defaults_to_the_hold_share():
    checked = loop_linear.check(dict(loop_linear.nominal(), hold_share=0.6))
    assert checked["window_share"] == 0.6
    assert loop_linear.check(loop_linear.nominal())["hold_share"] == 1.0


def test_charge_sharing_costs_phase_margin():
    plain = loop_figures(loop_linear.nominal())
    shared = loop_figures(dict(loop_linear.nominal(), hold_share=0.6))
    assert 3 < plain["phase_margin_deg"] - shared["phase_margin_deg"] < 12
    assert shared["peaking_db"] > plain["peaking_db"]


@pytest.mark.parametrize("share", [0.0, -0.2, 1.2, float("nan"), "0.6"])
def test_shares_outside_zero_to_one_fail(share):
    with pytest.raises(LoopError):
        loop_linear.check(dict(loop_linear.nominal(), hold_share=share))
    with pytest.raises(LoopError):
        loop_linear.check(dict(loop_linear.nominal(), window_share=share))
