"""Tests of the gate ratio bench's measurement"""

from pathlib import Path

import numpy as np
import pytest

import gate_ratio
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def ring_edges(period, revolutions=6, pulses=1, start=2e-9):
    """Rising edges of twelve taps carrying evenly spaced pulses."""
    taps = []
    for tap in range(12):
        # pulses a little off even spacing, so that no two taps rise at the same instant
        times = [start + tap * period / 12 + n * period + p * period * (1 / pulses + 0.01)
                 for n in range(revolutions) for p in range(pulses)]
        taps.append(np.array(sorted(times)))
    return taps


# period and pulse count

def test_period_known_answer():
    period, pulses = gate_ratio.ring_period(ring_edges(1.5e-9))
    assert period == pytest.approx(1.5e-9, rel=1e-9)
    assert pulses == [1, 1, 1]


def test_period_skips_the_launch():
    period = 1.5e-9
    taps = ring_edges(period)

    # the first turn after the launch is slow, and must not enter the figure
    taps = [np.concatenate(([2e-9 - 2 * period + tap * 2 * period / 12], edges)) for tap, edges in enumerate(taps)]
    result, pulses = gate_ratio.ring_period(taps)
    assert result == pytest.approx(period, rel=1e-9)
    assert pulses == [1, 1, 1]


def test_two_pulses_counted():
    with pytest.raises(MeasureError, match=r"\[2, 2, 2\]"):
        gate_ratio.ring_period(ring_edges(3e-9, pulses=2))


@pytest.mark.parametrize("pulses", [2, 3])
def test_more_pulses_fail(pulses):
    # nearly even pulses look like one pulse at a shorter period to tap 0 alone
    with pytest.raises(MeasureError, match="exactly one|do not rise alike"):
        gate_ratio.ring_period(ring_edges(3e-9, pulses=pulses))


def test_a_tap_that_skips_a_turn_fails():
    taps = ring_edges(1.5e-9)
    taps[7] = np.delete(taps[7], 2)
    with pytest.raises(MeasureError):
        gate_ratio.ring_period(taps)


def test_too_few_rises_fail():
    with pytest.raises(MeasureError, match="needed"):
        gate_ratio.ring_period(ring_edges(1.5e-9, revolutions=3))


def test_edges_out_of_order_fail():
    taps = ring_edges(1.5e-9)
    taps[0] = taps[0][::-1]
    with pytest.raises(MeasureError, match="time order"):
        gate_ratio.ring_period(taps)


def test_garbled_edges_fail():
    taps = ring_edges(1.5e-9)
    taps[5] = np.array(taps[5], dtype=float)
    taps[5][2] = np.nan
    with pytest.raises(MeasureError):
        gate_ratio.ring_period(taps)


def test_missing_tap_fails():
    with pytest.raises(MeasureError, match="12"):
        gate_ratio.ring_period(ring_edges(1.5e-9)[:11])


# ratio

def test_ratio_in_both_orders():
    assert gate_ratio.delay_ratio(2.0e-9, 1.6e-9) == pytest.approx(1.25)
    assert gate_ratio.delay_ratio(1.6e-9, 2.0e-9) == pytest.approx(0.8)


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), None, "1e-9"])
def test_ratio_rejects_bad_periods(bad):
    with pytest.raises(MeasureError):
        gate_ratio.delay_ratio(bad, 1e-9)
    with pytest.raises(MeasureError):
        gate_ratio.delay_ratio(1e-9, bad)


def test_worst_ratio_in_both_orders():
    assert gate_ratio.worst_ratio({0: 1.30, 63: 1.10}) == (0, 1.30)
    assert gate_ratio.worst_ratio({0: 1.10, 63: 1.30}) == (63, 1.30)
    with pytest.raises(MeasureError):
        gate_ratio.worst_ratio({})


# netlists

def test_ring_loses_its_24_wire_estimates():
    text = (ROOT / "cells" / "pulse_ring.spice").read_text()
    bare = gate_ratio.ring_without_wires(text)
    names = [line.split()[0] for line in bare.splitlines() if line.split()]
    assert not any(name.startswith(("Cw", "Cr")) and name[2:].isdigit() for name in names)
    assert "Cvt" in names
    assert len(text.splitlines()) - len(bare.splitlines()) == 24


def test_ring_with_a_missing_estimate_fails():
    text = (ROOT / "cells" / "pulse_ring.spice").read_text().replace("Cr7 tap7 vss 9f\n", "")
    with pytest.raises(MeasureError, match="23"):
        gate_ratio.ring_without_wires(text)


def test_extracted_gate_with_the_schematic_ports():
    schematic = (ROOT / "cells" / "pulse_gate.spice").read_text()
    assert "C0 out vss" in gate_ratio.extracted_gate(CASES / "gate_ratio_extracted.spice", schematic)


@pytest.mark.parametrize("case, message", [("gate_ratio_extracted_ports_swapped.spice", "differ"),
                                           ("gate_ratio_extracted_no_caps.spice", "no capacitors"),
                                           ("no_such_gate.spice", "no extracted gate")])
def test_extracted_gate_fails(case, message):
    schematic = (ROOT / "cells" / "pulse_gate.spice").read_text()
    with pytest.raises(MeasureError, match=message):
        gate_ratio.extracted_gate(CASES / case, schematic)


def test_unknown_corner_fails():
    with pytest.raises(MeasureError, match="unknown corner"):
        gate_ratio.corner_header("tt_hot")


def test_corner_header_follows_the_limits():
    text, vdd = gate_ratio.corner_header("ss_hot")
    assert vdd == pytest.approx(1.71)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text and ".temp 85" in text


# the drawn schematic

def test_drawn_schematic_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no copy"):
        gate_ratio.drawn_schematic(tmp_path)


def test_drawn_schematic_must_be_current(tmp_path):
    current = (ROOT / "cells" / "pulse_gate.spice").read_text()
    (tmp_path / "pulse_gate_schematic.spice").write_text(current)
    assert gate_ratio.drawn_schematic(tmp_path) == current

    # an edited comment is the same gate
    (tmp_path / "pulse_gate_schematic.spice").write_text(current.replace("* ", "* edited ", 1))
    gate_ratio.drawn_schematic(tmp_path)

    # a drawing of an older gate fails, unless asked for
    older = current.replace("w=0.42", "w=0.84", 1)
    (tmp_path / "pulse_gate_schematic.spice").write_text(older)
    with pytest.raises(MeasureError, match="changed since the drawing"):
        gate_ratio.drawn_schematic(tmp_path)
    assert gate_ratio.drawn_schematic(tmp_path, stale_ok=True) == older


# settings

def test_settings_add_the_range_ends():
    assert gate_ratio.settings("tt") == [(0, 0.9), (63, 0.9)]
    assert (0, 1.3) in gate_ratio.settings("ss_hot") and (63, 0.5) not in gate_ratio.settings("ss_hot")
    assert (63, 0.5) in gate_ratio.settings("ff_cold") and (0, 1.3) not in gate_ratio.settings("ff_cold")
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert set(gate_ratio.settings(corner)) <= set(gate_ratio.GUESS_PS[corner])


def test_setting_names():
    assert gate_ratio.setting_name(0, 0.9) == "band0"
    assert gate_ratio.setting_name(0, 1.3) == "band0_vtune1p3"
    assert gate_ratio.setting_name(63, 0.5) == "band63_vtune0p5"
    with pytest.raises(MeasureError):
        gate_ratio.setting_name(0, float("nan"))
    with pytest.raises(MeasureError):
        gate_ratio.setting_name(0, 2.5)


def test_worst_ratio_over_settings_in_both_orders():
    assert gate_ratio.worst_ratio({"band0": 1.2, "band0_vtune1p3": 1.25}) == ("band0_vtune1p3", 1.25)
    assert gate_ratio.worst_ratio({"band0_vtune1p3": 1.25, "band0": 1.3}) == ("band0", 1.3)
