"""Tests of the noise budget's measurement and integration code"""

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import noise_budget as nb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# edge trains with known kicks

def edge_train(period, shifts_after, count=40, start=1e-9):
    """Edges of a clock whose phase steps by shifts_after[n] just before edge n."""
    steps = np.zeros(count)
    for index, shift in shifts_after.items():
        steps[index:] += shift
    return start + period * np.arange(count) + steps


def test_kick_shifts_recovers_phase_and_shift():
    period = 2e-9
    # kicks at 30 and 300 degrees after edges 8 and 10; each shows from the following edge on
    kicks = [1e-9 + 8 * period + period * 30 / 360, 1e-9 + 10 * period + period * 300 / 360]
    edges = edge_train(period, {9: 1.5e-12, 11: -0.5e-12})
    result = nb.kick_shifts(edges, kicks, prelude=6)
    assert result["period"] == pytest.approx(period, rel=1e-9)
    # the second kick's phase counts from edge 10, which the first kick moved 1.5 ps later
    assert np.degrees(result["phase"]) == pytest.approx([30, 300 - 360 * 1.5e-12 / period], abs=1e-6)
    assert result["shift"] == pytest.approx([1.5e-12, -0.5e-12], abs=1e-18)
    assert result["settle"] == pytest.approx([0, 0], abs=1e-18)


def test_kick_shifts_doubles_with_the_step():
    period = 2e-9
    kicks = [1e-9 + 8 * period + 0.25 * period]
    single = nb.kick_shifts(edge_train(period, {9: 1e-12}), kicks)["shift"][0]
    double = nb.kick_shifts(edge_train(period, {9: 2e-12}), kicks)["shift"][0]
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_kick_shifts_flags_a_late_settling_step():
    period = 2e-9
    kicks = [1e-9 + 8 * period + 0.5 * period, 1e-9 + 10 * period + 0.5 * period]
    settled = nb.kick_shifts(edge_train(period, {9: 1e-12, 11: 1e-12}, count=13), kicks)
    late = nb.kick_shifts(edge_train(period, {9: 0.5e-12, 10: 0.5e-12, 11: 1e-12}, count=13), kicks)
    assert np.abs(settled["settle"][0]) < 1e-18
    assert abs(late["settle"][0]) > 0.1e-12


def test_kick_shifts_removes_a_period_drift():
    period = 2e-9
    kicks = [1e-9 + (8 + 2 * k) * period + (0.1 + 0.2 * k) * period for k in range(4)]
    steps = {9: 1e-12, 11: -2e-12, 13: 3e-12, 15: 0.5e-12}
    edges = edge_train(period, steps, count=17)
    # the simulated period grows by 0.2 ps once the kicks start
    edges[9:] += 0.2e-12 * np.arange(1, 9)
    result = nb.kick_shifts(edges, kicks)
    assert result["shift"] == pytest.approx([1e-12, -2e-12, 3e-12, 0.5e-12], abs=1e-17)
    assert result["drift"] == pytest.approx(0.2e-12, abs=1e-17)


def test_kick_shifts_refuses_a_kick_in_the_prelude():
    edges = edge_train(2e-9, {})
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts(edges, [edges[2] + 1e-10], prelude=6)


def test_kick_shifts_refuses_unordered_edges():
    edges = edge_train(2e-9, {})
    edges[12], edges[13] = edges[13], edges[12]
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts(edges, [edges[8] + 1e-10])


def test_kick_shifts_refuses_garbled_input():
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts(["a", "b"], [1e-9])
    edges = edge_train(2e-9, {})
    edges[5] = np.nan
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts(edges, [edges[8] + 1e-10])


# impulse sensitivity

def test_isf_of_a_known_gamma():
    # h = a + b cos(phase): dc a, rms sqrt(a^2 + b^2 / 2)
    a, b = -0.3, 1.0
    phases = (np.arange(48) + 0.5) * 2 * np.pi / 48
    isf = nb.Isf(phases, a + b * np.cos(phases))
    assert isf.dc == pytest.approx(a, abs=2e-3)
    assert isf.rms == pytest.approx(math.sqrt(a**2 + b**2 / 2), rel=2e-3)


def test_isf_sorts_its_samples():
    phases = np.array([0.1, 1.0, 2.0, 4.0, 5.5])
    values = np.array([1.0, 3.0, -2.0, 0.5, 4.0])
    forward = nb.Isf(phases, values)
    backward = nb.Isf(phases[::-1], values[::-1])
    assert forward.rms == pytest.approx(backward.rms)
    assert forward(2.0) == pytest.approx(-2.0)
    assert backward(1.0) == pytest.approx(3.0)


def test_isf_refuses_bad_samples():
    with pytest.raises(nb.NoiseError):
        nb.Isf([0.1, 0.2, 0.3], [1, 2, 3])
    with pytest.raises(nb.NoiseError):
        nb.Isf([0.1, 0.2, 0.3, 7.0], [1, 2, 3, 4])
    with pytest.raises(nb.NoiseError):
        nb.Isf([0.1, 0.2, 0.2, 0.4], [1, 2, 3, 4])
    with pytest.raises(nb.NoiseError):
        nb.Isf([0.1, 0.2, 0.3, 0.4], [1, 2, 3])


def test_isf_sign_follows_the_edge_shift():
    # a later edge after positive charge is a phase lag
    h = nb.isf_from_kicks([1e-12, -1e-12], [1e-15, 1e-15], 2e-9)
    assert h[0] == pytest.approx(-2 * np.pi * 1e-12 / (2e-9 * 1e-15))
    assert h[1] == pytest.approx(-h[0])


# ring phase noise

def flat_isf(value):
    phases = (np.arange(8) + 0.5) * 2 * np.pi / 8
    return nb.Isf(phases, np.full(8, value)), phases


def test_ring_white_phase_noise_known_answer():
    isf, phases = flat_isf(2e12)
    white = np.full(phases.size, 1e-23)
    offsets = np.array([1e5, 1e6])
    white_part, flicker_part = nb.ring_phase_noise(offsets, isf, phases, white, {}, [1e4, 1e9], 12)
    expected = 12 * (2e12) ** 2 * 1e-23 / (2 * (2 * np.pi * offsets) ** 2)
    assert white_part == pytest.approx(expected, rel=1e-9)
    assert np.all(flicker_part < 1e-200)


def test_ring_flicker_known_answer_and_twelve_stages():
    isf, phases = flat_isf(1e12)
    frequencies = np.array([1e4, 1e6, 1e8])
    flicker = {"m1": np.tile(1e-16 / frequencies, (phases.size, 1))}
    offsets = np.array([3e4, 1e6])
    _, one = nb.ring_phase_noise(offsets, isf, phases, np.zeros(phases.size), flicker, frequencies, 1)
    _, twelve = nb.ring_phase_noise(offsets, isf, phases, np.zeros(phases.size), flicker, frequencies, 12)
    expected = (1e12) ** 2 * 1e-16 / offsets / (2 * (2 * np.pi * offsets) ** 2)
    assert one == pytest.approx(expected, rel=1e-6)
    assert twelve == pytest.approx(12 * expected, rel=1e-9)


def test_ring_flicker_cancels_with_a_zero_mean_isf():
    phases = (np.arange(64) + 0.5) * 2 * np.pi / 64
    frequencies = np.array([1e4, 1e6])
    flicker = {"m1": np.tile(1e-16 / frequencies, (phases.size, 1))}
    offsets = np.array([1e6])
    _, symmetric = nb.ring_phase_noise(offsets, nb.Isf(phases, np.cos(phases)), phases, np.zeros(64), flicker,
                                       frequencies, 1)
    _, shifted = nb.ring_phase_noise(offsets, nb.Isf(phases, 0.5 + np.cos(phases)), phases, np.zeros(64), flicker,
                                     frequencies, 1)
    assert symmetric[0] < 1e-6 * shifted[0]


def test_ring_phase_noise_refuses_garbled_densities():
    isf, phases = flat_isf(1e12)
    with pytest.raises(nb.NoiseError):
        nb.ring_phase_noise([1e6], isf, phases, np.full(phases.size - 1, 1e-23), {}, [1e4, 1e9], 12)
    with pytest.raises(nb.NoiseError):
        nb.ring_phase_noise([1e6], isf, phases, np.full(phases.size, -1e-23), {}, [1e4, 1e9], 12)
    with pytest.raises(nb.NoiseError):
        nb.ring_phase_noise([1e6], isf, phases, np.full(phases.size, 1e-23), {"m1": np.ones((2, 2))}, [1e4, 1e9], 12)
    with pytest.raises(nb.NoiseError):
        nb.ring_phase_noise([1e6], isf, phases, np.full(phases.size, 1e-23), {}, [1e4, 1e9], 0)


# integration

def test_flat_density_over_the_band():
    grid = np.logspace(3, math.log10(25e6), 300)
    density = np.full(grid.size, 1e-30)
    assert nb.integrate(grid, density) == pytest.approx(1e-30 * (25e6 - 10e3), rel=1e-4)


def test_falling_density_known_integral():
    # 1/f^2 from 10 kHz to 25 MHz integrates to 1/10k - 1/25M
    grid = np.logspace(3, math.log10(25e6), 300)
    assert nb.integrate(grid, 1 / grid**2) == pytest.approx(1 / 10e3 - 1 / 25e6, rel=1e-4)


def test_twice_the_density_is_root_two_the_jitter():
    grid = np.logspace(3, math.log10(25e6), 300)
    density = 1e-36 * (1 + 1e6 / grid)
    single = nb.jitter_from_density(grid, density)
    assert nb.jitter_from_density(grid, 2 * density) == pytest.approx(math.sqrt(2) * single, rel=1e-9)
    assert nb.jitter_from_density(grid, 4 * density) == pytest.approx(2 * single, rel=1e-9)


def test_integration_refuses_a_short_grid_or_bad_density():
    grid = np.logspace(5, 7, 50)
    with pytest.raises(nb.NoiseError):
        nb.integrate(grid, np.ones(grid.size))
    grid = np.logspace(3, 8, 50)
    with pytest.raises(nb.NoiseError):
        nb.integrate(grid, -np.ones(grid.size))
    with pytest.raises(nb.NoiseError):
        nb.integrate(grid, np.ones(grid.size - 1))
    density = np.ones(grid.size)
    density[3] = np.nan
    with pytest.raises(nb.NoiseError):
        nb.integrate(grid, density)


def test_gated_white_noise_scales_with_duty():
    frequencies = np.logspace(4, 9, 6)
    white = np.full(6, 1e-24)
    assert nb.gated(frequencies, white, 0.025) == pytest.approx(0.025 * white)
    slow = 1e-24 + 1e-20 / frequencies
    result = nb.gated(frequencies, slow, 0.1)
    white_level = slow[4]
    assert result[0] == pytest.approx(0.1 * white_level + 0.01 * (slow[0] - white_level))


def test_sampled_white_noise_holds_its_variance():
    grid = np.linspace(1.0, 25e6, 2001)
    density = nb.sampled_white(1e-26, 50e6, grid)
    assert np.trapezoid(density, grid) == pytest.approx(1e-26 * (25e6 - 1) / 25e6, rel=1e-9)


# shaping through a stand-in loop model

class StandInLoop(types.ModuleType):
    """A loop whose oscillator path passes half, reference path a quarter, current path 1e9 s/A."""

    def __init__(self):
        super().__init__("loop_linear")

    @staticmethod
    def transfer(params, frequencies):
        ones = np.ones(len(frequencies))
        return {"error": 0.5 * ones, "closed": 0.25 * ones, "current": 1e9 * ones, "open": ones}

    @staticmethod
    def nominal():
        return {}


def test_shaping_uses_the_right_transfer(monkeypatch):
    monkeypatch.setitem(sys.modules, "loop_linear", StandInLoop())
    grid = np.logspace(3, math.log10(25e6), 50)
    sources = {"ring": ("oscillator", np.full(grid.size, 4.0)), "ref": ("reference", np.full(grid.size, 16.0)),
               "pump": ("current", np.full(grid.size, 1e-18))}
    shaped = nb.shaped_sources(sources, {}, grid)
    assert shaped["ring"] == pytest.approx(np.full(grid.size, 1.0))
    assert shaped["ref"] == pytest.approx(np.full(grid.size, 1.0))
    assert shaped["pump"] == pytest.approx(np.full(grid.size, 1.0))
    table = nb.jitter_table(shaped, grid)
    assert table["total"] == pytest.approx(math.sqrt(3) * table["ring"], rel=1e-9)


def test_shaping_refuses_an_unknown_path(monkeypatch):
    monkeypatch.setitem(sys.modules, "loop_linear", StandInLoop())
    grid = np.logspace(3, 8, 20)
    with pytest.raises(nb.NoiseError):
        nb.shaped_sources({"x": ("divider", np.ones(20))}, {}, grid)


def test_missing_loop_model_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "loop_linear", None)
    with pytest.raises(nb.NoiseError):
        nb.loop_model()


# ngspice noise files

def test_device_densities_from_a_noise_plot():
    wave = nb.read_columns(CASES / "gate_noise_plot.txt")
    devices = nb.device_densities(wave)
    white, flicker = devices["m.xg.xmin.msky130_fd_pr__nfet_01v8"]
    assert white == pytest.approx(3e-12**2 - 1e-13**2, rel=1e-9)
    assert flicker[0] == pytest.approx(1e-10**2, rel=1e-9)
    assert devices["m.xg.xmrst.msky130_fd_pr__pfet_01v8"][0] == pytest.approx(4e-12**2, rel=1e-9)


def test_device_densities_refuse_a_short_total():
    wave = nb.read_columns(CASES / "gate_noise_plot.txt")
    wave["onoise_spectrum"] = wave["onoise_spectrum"] * 2
    with pytest.raises(nb.NoiseError):
        nb.device_densities(wave)


def test_device_densities_refuse_other_frequencies():
    wave = nb.read_columns(CASES / "gate_noise_plot.txt")
    with pytest.raises(nb.NoiseError):
        nb.device_densities(wave, frequencies=(1e3, 1e4, 1e5, 1e6, 1e7, 1e8))


def test_read_columns_refuses_garbled_files(tmp_path):
    with pytest.raises(nb.NoiseError):
        nb.read_columns(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("frequency onoise_spectrum\n1e4 abc\n")
    with pytest.raises(nb.NoiseError):
        nb.read_columns(bad)
    wrong = tmp_path / "wrong.dat"
    wrong.write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(nb.NoiseError):
        nb.read_columns(wrong)
    short = tmp_path / "short.dat"
    short.write_text("frequency onoise_spectrum\n1e4\n")
    with pytest.raises(nb.NoiseError):
        nb.read_columns(short)


# driven buffer edges

def test_paired_shifts_take_the_difference_of_the_signs():
    period = 2.5e-9
    # edges at 0.8 ns into each cycle, moved by +1 ps in cycle 3 and -1 ps in cycle 4, 0.3 ps in both by the grid
    edges = 0.8e-9 + period * np.arange(8)
    edges[3] += 1.3e-12
    edges[4] += -0.7e-12
    shifts = nb.paired_shifts(edges, [3 * period + 0.7e-9], [4 * period + 0.7e-9], period)
    assert shifts == pytest.approx([2e-12], abs=1e-18)


def test_paired_shifts_refuse_a_cycle_without_its_edge():
    period = 2.5e-9
    edges = 0.8e-9 + period * np.array([0, 1, 2, 4, 5])
    with pytest.raises(nb.NoiseError):
        nb.paired_shifts(edges, [3 * period + 0.7e-9], [4 * period + 0.7e-9], period)
    with pytest.raises(nb.NoiseError):
        nb.paired_shifts(edges, [1e-9, 2e-9], [4e-9], period)


def test_edge_jitter_known_answer():
    # a flat sensitivity of 2 ps/fC over 100 ps under 1e-23 A^2/Hz of white noise
    offsets = np.linspace(0, 100e-12, 4)
    kicks = {"in_b": {"offset": offsets, "times": offsets, "sensitivity": np.full(4, 2e-12 / 1e-15)},
             "sample_out": {"offset": offsets, "times": offsets, "sensitivity": np.full(4, 1e-12 / 1e-15)}}
    flicker = np.zeros(len(nb.NOISE_FREQUENCIES))
    densities = [{"m1": (1e-23, flicker)}] * 8
    variance, slow = nb.edge_jitter(kicks, densities)
    assert variance["ref_buffer"] == pytest.approx(1e-23 / 2 * (2e3) ** 2 * 100e-12, rel=1e-9)
    assert variance["sampler_buffer"] == pytest.approx(variance["ref_buffer"] / 4, rel=1e-9)
    assert np.all(slow["ref_buffer"] == 0)


def test_budget_refuses_garbled_loop_params(monkeypatch):
    monkeypatch.setitem(sys.modules, "loop_linear", StandInLoop())
    with pytest.raises(nb.NoiseError):
        nb.budget({}, {"f_ref_hz": 50e6, "slope_v_per_s": 8e9, "tau_s": 0.5e-9})
    with pytest.raises(nb.NoiseError):
        nb.budget({}, {"f_ref_hz": 50e6, "slope_v_per_s": "fast", "tau_s": 0.5e-9, "kv_rel_per_v": 0.2})
    with pytest.raises(nb.NoiseError):
        nb.budget({}, [50e6])


def test_linearity_compares_each_repeat_with_its_original():
    isf = {"sensitivity": np.array([2.0, -1.0, 3.0, 1.8, -1.0]), "repeat_of": np.array([-1, -1, -1, 0, 1])}
    assert nb.linearity(isf) == pytest.approx([0.9, 1.0])
    with pytest.raises(nb.NoiseError):
        nb.linearity({"sensitivity": np.ones(3), "repeat_of": np.array([-1, -1, -1])})


def test_kick_offset_is_found_and_removed():
    # a smooth h with alternating kick signs and an offset of 0.4 ps on every shift
    phases = (np.arange(20) + 0.5) * 2 * np.pi / 20
    charges = 4e-15 * (-1.0) ** np.arange(20)
    true_shift = (1e-3 + 0.5e-3 * np.sin(phases)) * charges
    found = nb.kick_offset(phases[::-1], (true_shift + 0.4e-12)[::-1], charges[::-1])
    assert found == pytest.approx(0.4e-12, rel=0.05)
    assert nb.kick_offset(phases, true_shift - 0.2e-12, charges) == pytest.approx(-0.2e-12, rel=0.05)


def test_kick_offset_needs_both_signs():
    phases = (np.arange(10) + 0.5) * 2 * np.pi / 10
    with pytest.raises(nb.NoiseError):
        nb.kick_offset(phases, np.full(10, 1e-12), np.full(10, 4e-15))


def test_held_phases_lie_where_the_keeper_alone_holds_crit():
    period = 2e-9
    t = np.linspace(0, 2 * period, 4001)
    fraction = (t / period) % 1.0
    # crit high from 0.2 to 0.9 of the cycle, reset off from 0.4 to 0.95: held from 0.4 to 0.9
    wave = {"time": t, "crit": np.where((fraction > 0.2) & (fraction < 0.9), 1.8, 0.0),
            "rst": np.where((fraction > 0.4) & (fraction < 0.95), 1.8, 0.0)}
    phases = nb.held_phases(wave, "crit", "rst", 0.0, period, 1.8)
    assert np.array(phases) / (2 * np.pi) == pytest.approx([0.55, 0.75], abs=0.003)


def test_held_phases_wrap_around_the_cycle():
    period = 2e-9
    t = np.linspace(0, 2 * period, 4001)
    fraction = (t / period) % 1.0
    # held from 0.8 through the cycle's end to 0.2
    held = (fraction > 0.8) | (fraction < 0.2)
    wave = {"time": t, "crit": np.where(held, 1.8, 0.0), "rst": np.full(t.size, 1.8)}
    phases = nb.held_phases(wave, "crit", "rst", 0.0, period, 1.8)
    assert np.array(phases) / (2 * np.pi) == pytest.approx([0.92, 0.08], abs=0.003)


def test_held_phases_refuse_a_cycle_without_a_hold():
    t = np.linspace(0, 4e-9, 2001)
    wave = {"time": t, "crit": np.full(t.size, 1.8), "rst": np.zeros(t.size)}
    with pytest.raises(nb.NoiseError):
        nb.held_phases(wave, "crit", "rst", 0.0, 2e-9, 1.8)


# switches at zero Vds

DEVICE = "m.xg.xmfoot.msky130_fd_pr__nfet_01v8"


def negative_channel_plot(path, channel=-2e-34, other_device=1e-30):
    """A noise plot whose switch has a negative channel density: NaN in its .id column, its total below the rest."""
    rd, flicker = 4e-34, 1e-35
    device_total = rd + flicker + channel
    names = ["frequency", "onoise_spectrum", f"onoise.{DEVICE}", f"onoise.{DEVICE}.1overf", f"onoise.{DEVICE}.id",
             f"onoise.{DEVICE}.rd", "onoise.m.xg.xmin.msky130_fd_pr__nfet_01v8"]
    rows = [" ".join(names)]
    for frequency in nb.NOISE_FREQUENCIES:
        values = [frequency, math.sqrt(device_total + other_device), math.sqrt(device_total), math.sqrt(flicker),
                  float("nan"), math.sqrt(rd), math.sqrt(other_device)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_columns_keeps_a_channel_gap_only_when_asked(tmp_path):
    plot = negative_channel_plot(tmp_path / "plot.dat")
    with pytest.raises(nb.NoiseError):
        nb.read_columns(plot)
    wave = nb.read_columns(plot, channel_gaps=True)
    assert nb.channel_gaps(wave) == [DEVICE]


def test_read_columns_refuses_nan_outside_a_channel(tmp_path):
    bad = tmp_path / "bad.dat"
    bad.write_text(f"frequency onoise_spectrum onoise.{DEVICE}.rd\n1e4 1e-12 nan\n1e5 1e-12 1e-17\n")
    with pytest.raises(nb.NoiseError):
        nb.read_columns(bad, channel_gaps=True)
    infinite = tmp_path / "infinite.dat"
    infinite.write_text(f"frequency onoise_spectrum onoise.{DEVICE}.id\n1e4 1e-12 inf\n1e5 1e-12 1e-17\n")
    with pytest.raises(nb.NoiseError):
        nb.read_columns(infinite, channel_gaps=True)


def test_fill_channel_known_answer(tmp_path):
    wave = nb.read_columns(negative_channel_plot(tmp_path / "plot.dat"), channel_gaps=True)
    channel = np.full(len(nb.NOISE_FREQUENCIES), 3e-34)
    mended = nb.fill_channel(wave, DEVICE, channel)
    assert mended[f"onoise.{DEVICE}.id"] == pytest.approx(np.sqrt(channel), rel=1e-9)
    assert mended[f"onoise.{DEVICE}"] ** 2 == pytest.approx(np.full(channel.size, 4e-34 + 1e-35 + 3e-34), rel=1e-6)
    assert mended["onoise_spectrum"] ** 2 == pytest.approx(np.full(channel.size, 1e-30 + 7.1e-34), rel=1e-6)
    assert nb.channel_gaps(mended) == []
    devices = nb.device_densities(mended)
    assert devices[DEVICE][0] == pytest.approx(4e-34 + 3e-34, rel=1e-6)


def test_fill_channel_refuses_a_gap_with_a_positive_density(tmp_path):
    wave = nb.read_columns(negative_channel_plot(tmp_path / "plot.dat", channel=2e-34), channel_gaps=True)
    with pytest.raises(nb.NoiseError):
        nb.fill_channel(wave, DEVICE, np.full(len(nb.NOISE_FREQUENCIES), 3e-34))


def test_fill_channel_refuses_garbled_channels(tmp_path):
    wave = nb.read_columns(negative_channel_plot(tmp_path / "plot.dat"), channel_gaps=True)
    size = len(nb.NOISE_FREQUENCIES)
    for channel in (np.full(size, -1e-34), np.full(size - 1, 1e-34), np.full(size, np.nan)):
        with pytest.raises(nb.NoiseError):
            nb.fill_channel(wave, DEVICE, channel)
    with pytest.raises(nb.NoiseError):
        nb.fill_channel(wave, "m.xg.xmabsent.msky130_fd_pr__nfet_01v8", np.full(size, 1e-34))


def test_unmended_gap_fails_the_device_densities(tmp_path):
    wave = nb.read_columns(negative_channel_plot(tmp_path / "plot.dat"), channel_gaps=True)
    with pytest.raises(nb.NoiseError):
        nb.device_densities(wave)


def test_zero_vds_channel_is_four_kt_gds():
    gain = np.array([1e-6, 2e-6])
    density = nb.zero_vds_channel(gain, 0.02, 6e-12, 300.0)
    assert density == pytest.approx(4 * 1.380649e-23 * 300 * 0.02 * gain**2, rel=1e-12)
    assert nb.zero_vds_channel(gain, 0.04, -6e-12, 300.0) == pytest.approx(2 * density, rel=1e-12)
    assert nb.zero_vds_channel(gain, 0.02, 0.0, 150.0) == pytest.approx(density / 2, rel=1e-12)


def test_zero_vds_channel_refuses_a_biased_or_garbled_switch():
    gain = np.array([1e-6])
    for gds, vds, temperature in ((0.02, 2e-3, 300.0), (0.02, -2e-3, 300.0), (0.0, 0.0, 300.0),
                                  (float("nan"), 0.0, 300.0), (0.02, float("nan"), 300.0), (0.02, 0.0, -1.0)):
        with pytest.raises(nb.NoiseError):
            nb.zero_vds_channel(gain, gds, vds, temperature)
    with pytest.raises(nb.NoiseError):
        nb.zero_vds_channel(np.array([np.nan]), 0.02, 0.0, 300.0)


def test_kelvin_from_the_corner_or_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert nb.kelvin({"temp": -40}) == pytest.approx(233.15)
    with pytest.raises(nb.NoiseError):
        nb.kelvin({})
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert nb.kelvin({}) == pytest.approx(358.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(nb.NoiseError):
        nb.kelvin({})


def test_device_ends_map_a_cell_device_to_the_deck_nets():
    lines = ["Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd 0 lo_buffers"]
    assert nb.device_ends(lines, "m.xlo.xmon0.msky130_fd_pr__nfet_01v8") == ["lo0", "0"]
    assert nb.device_ends(lines, "m.xlo.xmop2.msky130_fd_pr__pfet_01v8") == ["lo2", "vdd"]


def test_device_ends_reject_garbled_names_and_instances():
    lines = ["Xlo lo_tap0 lo_tap1 lo0 lo_buffers"]
    with pytest.raises(nb.NoiseError):
        nb.device_ends(lines, "m.xlo.xmon0.msky130_fd_pr__nfet_01v8")
    with pytest.raises(nb.NoiseError):
        nb.device_ends(lines, "xlo.xmon0")
    with pytest.raises(nb.NoiseError):
        nb.device_ends(lines, "m.xref.xmon0.msky130_fd_pr__nfet_01v8")
