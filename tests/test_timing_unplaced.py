"""Report parser of the unplaced timing"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("timing_unplaced", ROOT / "scripts" / "timing_unplaced.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)
ReportError = timing.ReportError


def recorded(name):
    """A recorded file without its first line, which names the run."""
    return (CASES / name).read_text().split("\n", 1)[1]


def table(kind, rows):
    """One endpoint table of report_checks -format end; rows are (group, endpoint, slack)."""
    heading = "max_delay/setup" if kind == "setup" else "min_delay/hold"
    lines = []
    for group in dict.fromkeys(group for group, _, _ in rows):
        lines += [f"{heading} group {group}", "", "                 Required   Actual",
                  "Endpoint            Delay    Delay    Slack", "-" * 40]
        for row_group, endpoint, slack in rows:
            if row_group == group:
                verdict = "VIOLATED" if slack < 0 else "MET"
                lines.append(f"{endpoint} (sky130_fd_sc_hd__dfrtp_1)   19.691   {19.691 - slack:.3f}   "
                             f"{slack:.3f} ({verdict})")
        lines.append("")
    return lines


def sta_log(setup, hold, half=None, totals=None, resets=None):
    """A whole log in the script's sections."""
    setup_tns = sum(slack for _, _, slack in setup if slack < 0)
    hold_tns = sum(slack for _, _, slack in hold if slack < 0)
    totals = totals or [f"tns max {setup_tns:.3f}", f"tns min {hold_tns:.3f}"]
    resets = resets if resets is not None else ["reset ref_clk _1_/RESET_B port:rst_n"]
    lines = (["@@ setup"] + table("setup", setup) + ["@@ hold"] + table("hold", hold) + ["@@ half_cycle"]
             + (table("setup", half) if half else ["No paths found."]) + ["@@ totals"] + totals
             + ["@@ resets"] + resets + ["@@ paths", "@@ end"])
    return "\n".join(lines) + "\n"


SETUP = [("ref_clk", "_10_/D", -5.454), ("ref_clk", "_11_/D", 2.0), ("div_clk", "_12_/D", 3.265),
         ("ref_clk", "_13_/D", -1.5)]
HOLD = [("ref_clk", "_10_/D", 0.558), ("div_clk", "_12_/D", 0.892)]


def test_recorded_slow_corner_known_answer():
    print("the slow corner of 7b431bb: the K6 figures from OpenSTA's own tables")
    result = timing.parse_sta(recorded("timing_unplaced_ss_7b431bb.log"))
    setup = result["setup"]
    assert setup["ref_clk"]["worst"] == -5.454
    assert setup["ref_clk"]["failing"] == 95
    assert setup["all"]["failing"] == 95
    assert setup["all"]["tns"] == pytest.approx(-352.01, abs=0.01)
    assert setup["div_clk"]["worst"] == 3.265 and setup["pump_pulse"]["worst"] == 18.265
    # hold is read from its own table, not setup's
    assert result["hold"]["all"]["worst"] == 0.558
    assert result["hold"]["all"]["failing"] == 0
    # every failing setup endpoint is reached from the falling edge
    assert result["half_cycle"]["all"]["worst"] == -5.454
    assert result["half_cycle"]["all"]["failing"] == 95
    assert result["resets"]["div_clk"] == {"raw": 15, "own": 0, "foreign": 0}
    assert result["resets"]["pump_pulse"] == {"raw": 5, "own": 0, "foreign": 0}
    assert result["resets"]["ref_clk"] == {"raw": 2, "own": 202, "foreign": 0}
    misses = timing.verdicts(result)
    assert any("95 endpoints" in miss for miss in misses)
    assert any("div_clk: 15" in miss for miss in misses) and any("pump_pulse: 5" in miss for miss in misses)


def test_recorded_synthesis_known_answer():
    print("yosys statistics of 7b431bb: 1234 cells, 224 flip-flops, no latch")
    assert timing.parse_stat(recorded("timing_unplaced_stat_7b431bb.json")) == {
        "cells": 1234, "flops": 224, "latches": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(order):
    print("the worst of unequal slacks whatever their order; failing count and total from the negative ones")
    result = timing.parse_sta(sta_log(SETUP[::order], HOLD[::order]))
    assert result["setup"]["ref_clk"]["worst"] == -5.454
    assert result["setup"]["ref_clk"]["failing"] == 2
    assert result["setup"]["ref_clk"]["tns"] == pytest.approx(-6.954)
    assert result["setup"]["div_clk"] == {"worst": 3.265, "failing": 0, "endpoints": 1, "tns": 0.0}
    assert result["setup"]["all"]["endpoints"] == 4
    assert result["hold"]["all"]["worst"] == 0.558
    assert result["half_cycle"] is None


def test_setup_and_hold_not_swapped():
    print("a failing hold table leaves setup clean, and the other way round")
    result = timing.parse_sta(sta_log([("ref_clk", "_1_/D", 4.0)], [("ref_clk", "_1_/D", -0.2)]))
    assert result["setup"]["all"]["failing"] == 0
    assert result["hold"]["all"]["failing"] == 1
    assert result["hold"]["all"]["worst"] == -0.2
    assert timing.verdicts(result) == ["hold: 1 endpoints, worst -0.200 ns"]


def test_own_total_must_match_opensta():
    print("a total that disagrees with OpenSTA's fails")
    with pytest.raises(ReportError, match="total"):
        timing.parse_sta(sta_log(SETUP, HOLD, totals=["tns max -3.477", "tns min 0.000"]))


@pytest.mark.parametrize("section, bad", [
    ("@@ setup", "_10_/D (sky130_fd_sc_hd__dfrtp_1) 19.691 n/a -5.454 (VIOLATED)"),
    ("@@ hold", "Warning: something unexpected"),
    ("@@ totals", "tns max"),
    ("@@ resets", "reset ref_clk _1_/RESET_B"),
    ("@@ resets", "reset ref_clk _1_/RESET_B net:rst_n"),
    ("@@ resets", "reset core_clk _1_/RESET_B port:rst_n"),
    ("@@ end", "trailing text"),
])
def test_garbled_line_fails(section, bad):
    print(f"a garbled line after {section} fails")
    text = sta_log(SETUP, HOLD).replace(section + "\n", section + "\n" + bad + "\n", 1)
    with pytest.raises(ReportError):
        timing.parse_sta(text)


def test_verdict_against_slack_fails():
    print("a negative slack marked MET fails, and a positive one marked VIOLATED")
    text = sta_log(SETUP, HOLD).replace("-5.454 (VIOLATED)", "-5.454 (MET)")
    with pytest.raises(ReportError, match="disagree"):
        timing.parse_sta(text)
    text = sta_log(SETUP, HOLD).replace("2.000 (MET)", "2.000 (VIOLATED)")
    with pytest.raises(ReportError, match="disagree"):
        timing.parse_sta(text)


def test_slack_rounded_to_zero_fails_the_endpoint():
    print("-0.000 (VIOLATED), a slack under half the last digit, counts as a failing endpoint")
    result = timing.parse_sta(sta_log([("ref_clk", "_1_/D", 4.0)], HOLD).replace(
        "4.000 (MET)", "-0.000 (VIOLATED)"))
    assert result["setup"]["all"]["failing"] == 1
    assert result["setup"]["all"]["worst"] == 0.0


@pytest.mark.parametrize("missing", ["@@ hold", "@@ totals", "@@ resets", "@@ end"])
def test_missing_section_fails(missing):
    print(f"a log without {missing} fails")
    with pytest.raises(ReportError):
        timing.parse_sta(sta_log(SETUP, HOLD).replace(missing + "\n", ""))


def test_empty_log_fails():
    print("an empty log and a log with text before its tables fail")
    with pytest.raises(ReportError):
        timing.parse_sta("")
    with pytest.raises(ReportError):
        timing.parse_sta("Error: cannot read controller.v\n" + sta_log(SETUP, HOLD))


def test_reset_sources():
    print("raw, own (either edge) and foreign resets, and the verdict on each")
    lines = [
        "reset ref_clk _1_/RESET_B port:rst_n",
        "reset ref_clk _2_/RESET_B port:rst_n",
        "reset ref_clk _3_/RESET_B reg:ref_clk",
        "reset ref_clk_fall _4_/RESET_B reg:ref_clk",
        "reset div_clk _5_/RESET_B port:rst_n",
        "reset div_clk _6_/RESET_B port:rst_n",
        "reset div_clk _7_/RESET_B port:rst_n",
        "reset pump_pulse _8_/RESET_B reg:ref_clk",
        "reset pump_pulse _9_/SET_B port:rst_n,reg:pump_pulse",
    ]
    counts = timing.parse_resets(lines)
    assert counts["ref_clk"] == {"raw": 2, "own": 1, "foreign": 0}
    assert counts["ref_clk_fall"] == {"raw": 0, "own": 1, "foreign": 0}
    assert counts["div_clk"] == {"raw": 3, "own": 0, "foreign": 0}
    assert counts["pump_pulse"] == {"raw": 1, "own": 0, "foreign": 1}
    assert "div_clk_fall" not in counts
    result = timing.parse_sta(sta_log(SETUP[1:2], HOLD, resets=lines))
    misses = timing.verdicts(result)
    assert misses == ["div_clk: 3 flip-flops take rst_n without a synchronised release",
                      "pump_pulse: 1 flip-flops take a reset from another clock"]


def test_reset_synchroniser_pair_passes():
    print("two raw flip-flops a clock, the rest from their own clock: no miss")
    lines = ["reset ref_clk _1_/RESET_B port:rst_n", "reset ref_clk _2_/RESET_B port:rst_n",
             "reset ref_clk_fall _3_/RESET_B reg:ref_clk", "reset div_clk _4_/RESET_B port:rst_n",
             "reset div_clk _5_/RESET_B port:rst_n", "reset div_clk _6_/RESET_B reg:div_clk"]
    result = timing.parse_sta(sta_log(SETUP[1:2], HOLD, resets=lines))
    assert timing.verdicts(result) == []


def test_statistics():
    print("flip-flops and latches by kit cell; a delay cell is no latch; an unmapped cell fails")
    text = ('{"modules": {"\\\\controller": {"num_cells": 7, "num_cells_by_type": {'
            '"sky130_fd_sc_hd__dfrtp_1": 2, "sky130_fd_sc_hd__dfrtn_1": 1, "sky130_fd_sc_hd__edfxtp_1": 1, '
            '"sky130_fd_sc_hd__dlxtp_1": 1, "sky130_fd_sc_hd__dlygate4sd3_1": 1, "sky130_fd_sc_hd__nand2_1": 1}}}}')
    assert timing.parse_stat(text) == {"cells": 7, "flops": 4, "latches": 1}
    with pytest.raises(ReportError, match="unmapped"):
        timing.parse_stat(text.replace("sky130_fd_sc_hd__nand2_1", "$_NAND_"))
    with pytest.raises(ReportError, match="add up"):
        timing.parse_stat(text.replace('"num_cells": 7', '"num_cells": 8'))
    with pytest.raises(ReportError):
        timing.parse_stat(text[:-3])


def test_design_rules():
    print("pins over each design rule counted; a row that is not a violation fails")
    text = "\n".join([
        "max slew", "", "Pin                                    Limit    Slew   Slack", "-" * 60,
        "_1987_/RESET_B                          1.50    9.12   -7.62 (VIOLATED)",
        "_1988_/RESET_B                          1.50    9.12   -7.62 (VIOLATED)", "",
        "max capacitance", "", "Pin                                    Limit     Cap   Slack", "-" * 60,
        "_2031_/Q                                0.11    0.69   -0.58 (VIOLATED)",
        "_1235_/Y                                0.01    0.02   -0.00 (VIOLATED)", ""])
    assert timing.parse_design_rules(text) == {"slew": 2, "capacitance": 2, "fanout": 0}
    with pytest.raises(ReportError):
        timing.parse_design_rules(text.replace("-0.58 (VIOLATED)", "0.58 (VIOLATED)"))
    with pytest.raises(ReportError):
        timing.parse_design_rules(text + "max transition\n")


def test_missing_liberty_and_failed_tool(tmp_path, monkeypatch):
    print("a corner without its Liberty file and a tool that fails stop the run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ReportError, match="Liberty"):
        timing.liberty("ss_100C_1v60")
    with pytest.raises(ReportError, match="status"):
        timing.run(["false"], tmp_path / "false.log", tmp_path)
