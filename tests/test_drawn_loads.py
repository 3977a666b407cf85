"""Tests of the drawn loads bench's netlist swap"""

from pathlib import Path

import pytest

import drawn_loads
import spice
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* cells
.subckt tap_buffers a b
R1 a b 1
.ends
.subckt pulse_gate in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Ccrit out vss 5f
.ends
.subckt sspd a b
R2 a b 2
.ends
"""


def test_gate_swapped_and_the_rest_kept():
    extracted = (CASES / "gate_ratio_extracted.spice").read_text()
    swapped = drawn_loads.with_gate(NETLIST, extracted)
    assert "Ccrit" not in swapped
    assert "C0 out vss 1.5f" in swapped and "+ band_b3 band_b4 band_b5 vdd vss" in swapped
    assert swapped.count(".subckt pulse_gate") == 1
    for kept in ("R1 a b 1", "R2 a b 2", ".subckt tap_buffers a b", ".subckt sspd a b"):
        assert kept in swapped


def test_gate_found_with_its_ends():
    lines = NETLIST.splitlines()
    start, end = drawn_loads.gate_subckt(NETLIST)
    assert lines[start].startswith(".subckt pulse_gate")
    assert lines[end] == ".ends"
    assert end - start == 3


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt pulse_gate", ".subckt other_gate"), "0 definitions"),
    (NETLIST + NETLIST, "2 definitions"),
    ("* cells\n.subckt pulse_gate in out\nR1 in out 1\n", "no .ends"),
])
def test_gate_not_found_once_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        drawn_loads.gate_subckt(text)


def test_extraction_without_a_gate_fails():
    with pytest.raises(MeasureError, match="0 definitions"):
        drawn_loads.with_gate(NETLIST, "* nothing extracted\n")


def test_view_replaces_netlist_and_parents(tmp_path, monkeypatch):
    netlist, ring = tmp_path / "netlist.spice", tmp_path / "ring.spice"
    netlist.write_text(NETLIST)
    ring.write_text("* ring\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", header), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(spice, "VIEW", {})
    before = spice.deck("Before", "* body")
    assert f".include {ROOT / 'cells' / 'pulse_ring.spice'}" in before
    spice.use_view(netlist, [ring])
    after = spice.deck("After", "* body")
    assert f".include {netlist}" in after and f".include {ring}" in after
    assert "cells/pulse_ring.spice" not in after and f".include {header}\n.include {header}" not in after
    assert spice.corner()["netlist"] == str(netlist)


def test_view_with_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "VIEW", {})
    with pytest.raises(spice.SimulationError, match="no view file"):
        spice.use_view(tmp_path / "missing.spice", [])
