"""Loop bench preset search tests"""

import numpy as np
import pytest

import loop
import ring_runs
from measure import MeasureError

TARGET = 500e6


def band_hertz(code, level):
    """A bank 3.5% slower a code, 45% per volt and some curvature about 0.9 V."""
    return 640e6 * 0.965 ** (code - 24) * (1 + 0.45 * (level - 0.9) + 0.1 * (level - 0.9) ** 2)


def exact_vtune(code):
    a, b, c = 0.1, 0.45, 1 - TARGET / (640e6 * 0.965 ** (code - 24))
    discriminant = b * b - 4 * a * c
    return 0.9 + (-b + np.sqrt(discriminant)) / (2 * a) if discriminant >= 0 else float("nan")


@pytest.fixture
def fake_ring(monkeypatch):
    """Ring reads from band_hertz; records every band and level read."""
    reads = []
    broken = set()

    def ring_levels(env, name, code, levels, trim=loop.TRIM, load_step=None):
        reads.append((code, tuple(levels)))
        found = {level: None if code in broken else {"period": 1 / band_hertz(code, level), "cycles": (0, 1),
                                                     "drift": 0.0} for level in levels}
        return found, (95e-15 if load_step else None), 1.0

    monkeypatch.setattr(loop, "ring_levels", ring_levels)
    return reads, broken


def answer():
    codes = [code for code in range(64) if 0.5 <= exact_vtune(code) <= 1.3]
    return min(codes, key=lambda code: abs(exact_vtune(code) - 0.9))


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_band_search_finds_the_band_nearest_the_middle_from_either_side(fake_ring, monkeypatch, offset):
    reads, _ = fake_ring
    best = answer()
    print(f"band search: the guess {offset:+d} from band {best} still ends on band {best} "
          f"({exact_vtune(best):.4f} V)")
    monkeypatch.setattr(ring_runs, "guess_code", lambda period, corner: best + offset)
    code, vtune, _ = loop.band_search({"name": "tt", "dir": None}, TARGET)
    assert code == best
    assert vtune == pytest.approx(exact_vtune(best), abs=1e-6)
    # the guess, the bands between and one beyond the middle at most
    assert len(reads) <= abs(offset) + 2


def test_band_search_fails_without_a_settled_band(fake_ring, monkeypatch):
    print("band search: a band that gives no settled figure at any level leaves no band, which fails")
    _, broken = fake_ring
    broken.update(range(64))
    monkeypatch.setattr(ring_runs, "guess_code", lambda period, corner: answer())
    with pytest.raises(MeasureError, match="no band reaches"):
        loop.band_search({"name": "tt", "dir": None}, TARGET)


def test_presets_bracket_the_target_before_they_place_vtune(fake_ring, monkeypatch):
    reads, _ = fake_ring
    best = answer()
    print("presets: a band search estimate 80 mV low moves the check's levels until they bracket the target")
    monkeypatch.setattr(loop, "band_search", lambda env, target: (best, exact_vtune(best) - 0.08, 0.0))
    code, vtune, slope, load = loop.presets({"name": "tt", "dir": None}, TARGET)
    assert code == best
    assert vtune == pytest.approx(exact_vtune(best), abs=1e-6)
    checks = [levels for _, levels in reads]
    assert len(checks) == 2
    assert min(checks[-1]) <= vtune <= max(checks[-1])
    assert not min(checks[0]) <= vtune <= max(checks[0])
    # slope of band_hertz at the answer
    level = exact_vtune(best)
    expected = 640e6 * 0.965 ** (best - 24) * (0.45 + 0.2 * (level - 0.9))
    assert slope == pytest.approx(expected, rel=1e-3)
    assert load == pytest.approx(95e-15)


def test_presets_fail_where_the_target_lies_beyond_the_span(fake_ring, monkeypatch):
    print("presets: a target that the band reaches only beyond 1.3 V fails rather than extrapolate")
    monkeypatch.setattr(loop, "band_search", lambda env, target: (40, 1.25, 0.0))
    with pytest.raises(MeasureError):
        loop.presets({"name": "tt", "dir": None}, TARGET)


def ring_wave(pulses, period=2e-9, stop=60e-9, step=10e-12):
    """Twelve taps, each high for a twelfth of the period after its pulse, with the given pulses spread around."""
    time = np.arange(0, stop, step)
    wave = {"time": time}
    for tap in range(12):
        high = np.zeros_like(time, dtype=bool)
        for pulse in range(pulses):
            phase = (time - tap * period / 12 - pulse * period / pulses) % period
            high |= (time > 5e-9) & (phase < period / 24)
        name = "v(xpll.tap0)" if tap == 0 else f"v(xpll.tap{tap})"
        wave[name] = 1.8 * high
    return wave


def test_open_pulses_one():
    assert loop.open_pulses(ring_wave(1), 1.8, {"t_fire": 5e-9}, "open0") == 1


@pytest.mark.parametrize("pulses", [2, 3])
def test_open_pulses_more_fail(pulses):
    with pytest.raises(MeasureError, match=f"{pulses} pulses"):
        loop.open_pulses(ring_wave(pulses), 1.8, {"t_fire": 5e-9}, "open0")


def test_open_pulses_missing_tap_fails():
    wave = ring_wave(1)
    del wave["v(xpll.tap7)"]
    with pytest.raises(KeyError):
        loop.open_pulses(wave, 1.8, {"t_fire": 5e-9}, "open0")
