"""Blocks bench gain runs: the finer step after a drift"""

import numpy as np
import pytest

import blocks
import fits


def pulse_wave(frequency, stop, vdd=1.8):
    """A tap 0 pulse train, a quarter period high, on 1 ps points."""
    time = np.arange(0.0, stop, 1e-12)
    phase = (time * frequency) % 1.0
    return {"time": time, "v(tap0)": np.where((phase > 0.25) & (phase < 0.5), vdd, 0.0)}


def fake_ring_run(drifts):
    """A ring_run stand-in that drifts on the first len(drifts) calls marked True, with its calls recorded."""
    calls = []

    def run(env, name, settings, frequencies, settle, cycles, steps, reads=None, step=None, klu=False, least=3):
        calls.append((name, step))
        if drifts[len(calls) - 1]:
            raise blocks.DriftError(f"{name}: band 30 at 0.900 V: cycles 4 to 9 still drift 81 ppm")
        # Kv/f of 0.3 per volt about 500 MHz at 0.9 V, and the next band 3% slower
        found = [500e6 * (1 + 0.3 * (v - 0.9)) for _, v in settings[:4]] + [485e6] * (len(settings) - 4)
        readings = [{"frequency": f, "drift": 1e-6, "first": 4, "last": 9} for f in found]
        windows = [(k * 20e-9, (k + 1) * 20e-9) for k in range(len(settings))]
        return readings, pulse_wave(500e6, 20e-9 * len(settings)), windows

    return run, calls


def test_drift_runs_again_at_the_fine_step(monkeypatch):
    run, calls = fake_ring_run([True, False])
    monkeypatch.setattr(blocks, "ring_run", run)
    fit = blocks.tuning_gain({"name": "tt", "vdd": 1.8}, 500e6, 30, 500e6, 0.03)
    assert calls == [("gain_500_30", blocks.GAIN_STEP), ("gain_500_30_fine", blocks.GAIN_FINE_STEP)]
    assert fit["code"] == 30 and fit["vtune"] == pytest.approx(0.9, abs=1e-3)


def test_drift_at_both_steps_is_the_rings():
    run, calls = fake_ring_run([True, True])
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(blocks, "ring_run", run)
        with pytest.raises(blocks.DriftError, match="drift"):
            blocks.tuning_gain({"name": "tt", "vdd": 1.8}, 500e6, 30, 500e6, 0.03)
    assert [step for _, step in calls] == [blocks.GAIN_STEP, blocks.GAIN_FINE_STEP]


def test_settled_run_takes_the_usual_step(monkeypatch):
    run, calls = fake_ring_run([False])
    monkeypatch.setattr(blocks, "ring_run", run)
    blocks.tuning_gain({"name": "tt", "vdd": 1.8}, 500e6, 30, 500e6, 0.03)
    assert calls == [("gain_500_30", blocks.GAIN_STEP)]


def test_fine_step_is_finer():
    assert blocks.GAIN_FINE_STEP < blocks.GAIN_STEP


def test_drift_alone_raises_the_drift_error():
    edges = np.concatenate(([0.0], np.cumsum([2e-9 * (1 + 1e-4 * k) for k in range(12)])))
    with pytest.raises(fits.DriftError):
        fits.settled_frequency(edges, 3, 50e-6, 3)
    # too few cycles is a plain fit error, so it gets no second run
    with pytest.raises(fits.FitError) as error:
        fits.settled_frequency(edges[:6], 3, 50e-6, 3)
    assert not isinstance(error.value, fits.DriftError)
