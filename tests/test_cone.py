"""Cone cut tests"""

from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parent.parent

# two inverter chains and a held dummy, one chain with a continuation line
CHAINS = """* two chains
.subckt chains a b ya yb vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2 ya m vss vss
+ sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 ya m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN3 yb b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP3 yb b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cm m vss 2f
XC1 yb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends chains
"""


def names(text):
    return [line.split()[0] for line in text.splitlines() if line and line[0] in "XC"]


def test_cone_keeps_the_driven_chain_and_its_loads():
    text, driven = spice.forward_cone(CHAINS, "chains", ["a"], "chains_a")
    assert names(text) == ["XN1", "XP1", "XN2", "XP2", "Cm"]
    assert driven == ["a", "ya"]
    assert text.splitlines()[0] == ".subckt chains_a a b ya yb vdd vss"
    assert text.splitlines()[-1] == ".ends chains_a"


def test_cone_of_the_other_input():
    text, driven = spice.forward_cone(CHAINS, "chains", ["b"], "chains_b")
    assert names(text) == ["XN3", "XP3", "XC1"]
    assert driven == ["b", "yb"]


def test_cone_of_both_keeps_every_device():
    text, _ = spice.forward_cone(CHAINS, "chains", ["b", "a"], "chains_ab")
    assert len(names(text)) == 8


def test_tap_buffers_cut_to_the_sampler_and_divider_paths():
    text, driven = spice.forward_cone((ROOT / "cells" / "tap_buffers.spice").read_text(), "tap_buffers",
                                      ["tap0", "tap6"], "tap_buffers_settle")
    kept = names(text)
    assert driven == ["tap0", "tap6", "lo_tap0", "lo_tap2", "sample_out", "div_out"]
    assert {"XMNT0", "XMPT0", "XMNS0", "XMPS0", "XMNT6", "XMPT6", "XMNS2", "XMPS2", "XC2", "XMNV1", "XMPV2"} <= set(kept)
    assert not {"XMNT3", "XMNS1", "XMNT1", "XC1", "XC3", "Clo1", "Cd1"} & set(kept)


def test_lo_load_cut_to_two_taps():
    kept, _ = spice.cone_lines(spice.joined(spice.body("lo_load.cir")), ["lo_tap0", "lo_tap2"])
    gates = {line.split()[2] for line in kept}
    assert gates == {"lo_tap0", "lo_tap2"} and len(kept) == 8


def test_undriven_gate_fails():
    broken = CHAINS.replace("XP2 ya m vdd", "XP2 ya other vdd")
    with pytest.raises(spice.SimulationError, match="undriven"):
        spice.forward_cone(broken, "chains", ["a"], "chains_a")


@pytest.mark.parametrize("text, cell, inputs, message", [
    (CHAINS, "nochains", ["a"], "0 definitions"),
    (CHAINS + CHAINS, "chains", ["a"], "2 definitions"),
    (CHAINS.replace(".ends chains\n", ""), "chains", ["a"], "no .ends"),
    (CHAINS, "chains", ["c"], "no port c"),
    (CHAINS.replace("Cm m vss 2f", "Xsub m vss inner"), "chains", ["a"], "no cone through"),
])
def test_bad_input_fails(text, cell, inputs, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.forward_cone(text, cell, inputs, "cut")


CELL = ROOT / "cells" / "tap_buffers.spice"


def test_settling_deck_cut_to_taps_0_and_6():
    text = spice.cut_taps(spice.body("settle.cir") + spice.body("lo_load.cir"), CELL, ["tap0", "tap6"])
    lines = text.splitlines()
    assert lines[0] == ".subckt tap_buffers_cut " + " ".join(
        f"tap{k}" for k in range(12)) + " lo_tap0 lo_tap1 lo_tap2 lo_tap3 sample_out div_out vdd vss"
    assert "+ sample_out div_out vdd 0 tap_buffers_cut" in lines
    assert not any(line.endswith(" tap_buffers") for line in lines)
    devices = {line.split()[0] for line in lines if line.startswith("XML")}
    assert devices == {f"XML{kind}{k}" for kind in ("S", "SP", "N", "P") for k in (0, 2)}


def test_cut_of_tap_0_alone_keeps_the_sampler_path():
    text = spice.cut_taps(spice.body("settle.cir") + spice.body("lo_load.cir"), CELL, ["tap0"])
    devices = {line.split()[0] for line in text.splitlines() if line.startswith("XM")}
    assert {"XMNT0", "XMPT0", "XMNS0", "XMPS0", "XMLS0", "XMLN0"} <= devices
    assert not {"XMNT6", "XMNS2", "XMNV1", "XMLS2"} & devices


def test_cut_without_the_load_fails():
    with pytest.raises(spice.SimulationError, match="input load"):
        spice.cut_taps(spice.body("settle.cir"), CELL, ["tap0"])


def test_cut_of_two_instances_fails():
    deck = spice.body("settle.cir")
    with pytest.raises(spice.SimulationError, match="single tap buffer"):
        spice.cut_taps(deck + deck + spice.body("lo_load.cir"), CELL, ["tap0"])
