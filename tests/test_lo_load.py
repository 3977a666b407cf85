"""LO stage load tests"""

import re
from collections import defaultdict
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 w=(\S+) l=(\S+)(.*)$")


def gate_widths(text):
    """Total gate width on each net, by device type and length."""
    widths = defaultdict(float)
    for line in text.splitlines():
        found = DEVICE.match(line)
        if found:
            multiplier = re.search(r"\bm=(\d+)", found.group(9))
            count = int(multiplier.group(1)) if multiplier else 1
            widths[(found.group(3), found.group(6), float(found.group(8)))] += float(found.group(7)) * count
    return widths


def test_load_copies_what_the_stage_presents_on_each_lo_tap():
    stage = gate_widths((ROOT / "cells" / "lo_buffers.spice").read_text())
    load = gate_widths(spice.body("lo_load.cir"))
    for tap in range(4):
        net = f"lo_tap{tap}"
        expected = {key: round(width, 6) for key, width in stage.items() if key[0] == net}
        found = {key: round(width, 6) for key, width in load.items() if key[0] == net}
        assert expected and found == expected


def test_without_lo_swaps_the_stage_and_the_mixer_gates():
    text = spice.without_lo(spice.body("ring.cir"))
    assert "lo_buffers" not in text and "XCl" not in text
    assert sum(line.startswith("XML") for line in text.splitlines()) == 16
    assert "Xtaps" in text and "pulse_ring" in text


def test_without_lo_on_the_stepped_deck():
    text = spice.without_lo(spice.body("ring_steps.cir"))
    assert "lo_buffers" not in text and "XCl" not in text


def test_without_lo_refuses_a_deck_without_the_stage():
    with pytest.raises(spice.SimulationError):
        spice.without_lo(spice.body("settle.cir"))


def test_without_lo_refuses_a_deck_with_two_stages():
    text = spice.body("ring.cir")
    line = next(line for line in text.splitlines() if line.startswith("Xlo "))
    with pytest.raises(spice.SimulationError):
        spice.without_lo(text + line + "\n")
