"""Tests of the gate drawing's bank check"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw_gate  # noqa: E402
from draw_gate import LayoutError  # noqa: E402

SCHEMATIC = ROOT / "cells" / "pulse_gate.spice"


def caps_of(text, tmp_path):
    path = tmp_path / "pulse_gate.spice"
    path.write_text(text)
    return draw_gate.parse_schematic(path)[2]


def test_the_gate_bank_is_the_drawn_one():
    caps = draw_gate.parse_schematic(SCHEMATIC)[2]
    draw_gate.check_bank(caps)

    # one unit per place, 63 in all, and bit 5 twice bit 4
    counts = {cap["name"]: cap["m"] for cap in caps}
    assert sum(counts.values()) == 63
    assert counts["XCb5"] == 2 * counts["XCb4"] == 32


@pytest.mark.parametrize("old, new", [("w=2.0 l=5.0 m=32", "w=5.0 l=2.0 m=32"),
                                      ("w=2.0 l=5.0 m=1", "w=2.0 l=4.0 m=1")])
def test_a_unit_of_another_size_fails(old, new, tmp_path):
    text = SCHEMATIC.read_text()
    assert old in text
    with pytest.raises(LayoutError, match="unit of"):
        draw_gate.check_bank(caps_of(text.replace(old, new), tmp_path))


@pytest.mark.parametrize("old, new", [("m=32", "m=31"), ("m=16\n", "m=17\n")])
def test_a_bit_with_the_wrong_count_fails(old, new, tmp_path):
    text = SCHEMATIC.read_text()
    with pytest.raises(LayoutError, match="units per bit"):
        draw_gate.check_bank(caps_of(text.replace(old, new, 1), tmp_path))


def test_a_missing_bit_fails(tmp_path):
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XCb0 "))
    with pytest.raises(LayoutError, match="units per bit"):
        draw_gate.check_bank(caps_of(text + "\n", tmp_path))


def test_a_capacitor_outside_the_bank_fails(tmp_path):
    text = SCHEMATIC.read_text().replace(".ends", "XCextra crit vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=1\n.ends")
    with pytest.raises(LayoutError, match="not a bank bit"):
        draw_gate.check_bank(caps_of(text, tmp_path))


def test_a_file_without_the_gate_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* not a gate\n.subckt other a b\n.ends\n")
    with pytest.raises(LayoutError, match="no .subckt"):
        draw_gate.parse_schematic(path)
