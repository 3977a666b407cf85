"""Model plumbing tests"""

from pathlib import Path

import numpy as np
import pytest

import behavioural
import cold_start
import cosim
import loop_linear
from blocks import stepped

CASES = Path(__file__).resolve().parent / "cases"


def test_ports_of_the_controller_case():
    ports = cosim.ports(CASES / "controller_ports.sv")
    assert ports == [("input", 1, "ref_clk"), ("input", 1, "rst_n"), ("input", 4, "lo"),
                     ("output", 6, "band"), ("output", 1, "fire"), ("output", 1, "locked")]


def test_wrapper_packs_bits_lowest_first():
    text, inputs, outputs = cosim.wrapper(cosim.ports(CASES / "controller_ports.sv"))
    assert inputs == ["ref_clk", "rst_n", "lo0", "lo1", "lo2", "lo3"]
    assert outputs == ["band0", "band1", "band2", "band3", "band4", "band5", "fire", "locked"]
    assert ".lo(inputs[5:2])" in text
    assert ".band(outputs[5:0])" in text
    assert ".locked(outputs[7])" in text
    assert "input  logic [5:0] inputs" in text


def test_unused_outputs_stay_open():
    text, _, outputs = cosim.wrapper(cosim.ports(CASES / "controller_ports.sv"), unused=("band",))
    assert outputs == ["fire", "locked"]
    assert ".band()" in text


def test_wide_vectors_fail():
    ports = [("input", 1, "clk"), ("output", 40, "wide")]
    with pytest.raises(cosim.CosimError):
        cosim.wrapper(ports)


def test_node_list_is_most_significant_first():
    assert cold_start.digital(["a", "b", "c"]) == "d_c d_b d_a"


def test_ports_of_a_missing_module_fail(tmp_path):
    path = tmp_path / "other.sv"
    path.write_text("module other (input logic a);\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.ports(path)
    path.write_text("module controller (input logic a, inout wire b);\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.ports(path)


def test_band_table_through_a_known_bank():
    law = lambda code: 900e6 / (1 + 0.03 * code + 1e-4 * code**2)
    table = cold_start.band_table({code: law(code) for code in (0, 21, 42, 63)})
    assert table["f_top"] == pytest.approx(900e6, rel=1e-9)
    assert table["band_step"] == pytest.approx(0.03, rel=1e-9)
    assert table["band_curve"] == pytest.approx(1e-4, rel=1e-6)
    with pytest.raises(cosim.CosimError):
        cold_start.band_table({0: 9e8, 63: 3e8})


def test_stepped_levels_hold_until_each_start():
    points = stepped(["0", "1.8", "0"], [0.0, 10e-9, 20e-9], ramp=50e-12)
    assert points == [(0.0, "0"), (10e-9, "0"), (10e-9 + 50e-12, "1.8"), (20e-9, "1.8"), (20e-9 + 50e-12, "0")]


def test_linear_response_to_a_step_settles_on_the_step():
    params = loop_linear.nominal()
    times = np.arange(0, 4e-6, 20e-9)
    ring = behavioural.linear_response(params, times, 0.0, 20e-12, 100e-9)
    assert ring[0] == 0
    assert ring[-1] == pytest.approx(20e-12, abs=0.2e-12)
    assert ring.max() > 20e-12


def test_linear_response_to_a_start_error_decays():
    params = loop_linear.nominal()
    times = np.arange(0, 4e-6, 20e-9)
    ring = behavioural.linear_response(params, times, 10e-12, 0.0, 1.0)
    assert ring[0] == pytest.approx(10e-12)
    assert abs(ring[-1]) < 0.2e-12


def test_linear_response_without_sharing_is_unchanged():
    params = loop_linear.nominal()
    times = np.arange(0, 2e-6, 20e-9)
    plain = behavioural.linear_response(params, times, 0.0, 20e-12, 100e-9)
    full = behavioural.linear_response(dict(params, hold_share=1.0), times, 0.0, 20e-12, 100e-9)
    assert np.allclose(plain, full, atol=1e-18)


def test_linear_response_with_sharing_still_settles_and_rings_more():
    params = loop_linear.nominal()
    times = np.arange(0, 4e-6, 20e-9)
    plain = behavioural.linear_response(params, times, 0.0, 20e-12, 100e-9)
    shared = behavioural.linear_response(dict(params, hold_share=0.6), times, 0.0, 20e-12, 100e-9)
    assert shared[-1] == pytest.approx(20e-12, abs=0.2e-12)
    assert shared.max() > plain.max()


def test_sampler_line_carries_the_fit():
    line = behavioural.sampler_line({"gm": 5e-6, "tau": 0.52e-9, "hold_share": 0.7, "window_share": 0.6}, "a b")
    assert line == "Xsspd a b sspd_share_bhv gm=5e-06 tau_ns=0.52 hold_share=0.7 window_share=0.6"
    with pytest.raises(KeyError):
        behavioural.sampler_line({"gm": 5e-6, "tau": 0.52e-9}, "a b")
