"""Unplaced timing of the controller"""

# Synthesis with yosys (read_slang) on sky130_fd_sc_hd, then OpenSTA on the unplaced netlist with ideal clocks,
# setup and hold at each corner, the half-cycle paths and the source of every flip-flop's asynchronous reset.
# Writes its report under build/; any missing file or line it cannot read fails the run.

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "timing_unplaced"
PREFIX = "sky130_fd_sc_hd__"
MAPPING_VIEW = "tt_025C_1v80"
CORNERS = ("ss_100C_1v60", "ff_n40C_1v95")

# clocks (ns)
REF_PERIOD = 20.0
# fastest divided clock in the search, ff_cold
DIV_PERIOD = 5.88
# at most one pump pulse a reference cycle
PUMP_PERIOD = 20.0
DERATE = 0.05
CLOCKS = ("ref_clk", "div_clk", "pump_pulse")
# a clock and an edge
DOMAINS = CLOCKS + tuple(f"{clock}_fall" for clock in CLOCKS)
# the two flip-flops of one reset synchroniser
RAW_RESETS_ALLOWED = 2

SDC = f"""# controller, unplaced, ideal clocks
create_clock -name ref_clk -period {REF_PERIOD} [get_ports ref_clk]
create_clock -name div_clk -period {DIV_PERIOD} [get_ports div_clk]
create_clock -name pump_pulse -period {PUMP_PERIOD} [get_ports pump_pulse]
set_clock_groups -asynchronous -group ref_clk -group div_clk -group pump_pulse
set_timing_derate -early {1 - DERATE:.2f}
set_timing_derate -late {1 + DERATE:.2f}
"""

STA = """# controller, one corner
read_liberty {liberty}
read_verilog {netlist}
link_design controller
read_sdc {sdc}
puts "@@ setup"
report_checks -path_delay max -format end -digits 3 -group_path_count 100000 -endpoint_path_count 1
puts "@@ hold"
report_checks -path_delay min -format end -digits 3 -group_path_count 100000 -endpoint_path_count 1
puts "@@ half_cycle"
report_checks -path_delay max -fall_from [get_clocks ref_clk] -rise_to [get_clocks ref_clk] -format end -digits 3 \\
  -group_path_count 100000 -endpoint_path_count 1
report_checks -path_delay max -rise_from [get_clocks ref_clk] -fall_to [get_clocks ref_clk] -format end -digits 3 \\
  -group_path_count 100000 -endpoint_path_count 1
puts "@@ totals"
report_tns -digits 3
report_tns -min -digits 3
puts "@@ resets"
array set reg_domain {{}}
# a domain is a clock and an edge
foreach clk {{ref_clk div_clk pump_pulse}} {{
  foreach cell [all_registers -cells -rise_clock $clk] {{ set reg_domain([get_full_name $cell]) $clk }}
  foreach cell [all_registers -cells -fall_clock $clk] {{ set reg_domain([get_full_name $cell]) ${{clk}}_fall }}
}}
# register and port sources of a pin, through combinational cells
proc reset_sources {{pin depth}} {{
  global reg_domain
  if {{$depth > 30}} {{ return {{too_deep}} }}
  set net [get_nets -of_objects $pin]
  set out {{}}
  foreach port [get_ports -quiet -of_objects $net] {{
    if {{[get_property $port direction] == "input"}} {{ lappend out "port:[get_full_name $port]" }}
  }}
  foreach driver [get_pins -quiet -of_objects $net -filter "direction==output"] {{
    set cell [get_cells -of_objects $driver]
    set name [get_full_name $cell]
    if {{[info exists reg_domain($name)]}} {{
      lappend out "reg:$reg_domain($name)"
    }} else {{
      foreach input [get_pins -of_objects $cell -filter "direction==input"] {{
        set out [concat $out [reset_sources $input [expr {{$depth + 1}}]]]
      }}
    }}
  }}
  return [lsort -unique $out]
}}
foreach clk {{ref_clk div_clk pump_pulse}} {{
  foreach pin [all_registers -async_pins -rise_clock $clk] {{
    puts "reset $clk [get_full_name $pin] [join [reset_sources $pin 0] ,]"
  }}
  foreach pin [all_registers -async_pins -fall_clock $clk] {{
    puts "reset ${{clk}}_fall [get_full_name $pin] [join [reset_sources $pin 0] ,]"
  }}
}}
puts "@@ paths"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3 > {paths_max}
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3 > {paths_min}
report_checks -path_delay max -fall_from [get_clocks ref_clk] -rise_to [get_clocks ref_clk] \\
  -format full_clock_expanded -digits 3 > {paths_half}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {design_rules}
puts "@@ end"
"""

SECTION = re.compile(r"^@@ (\w+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADER = (
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
    re.compile(r"^No paths found\.$"),
)
TNS = re.compile(r"^tns (max|min) (-?\d+\.\d+)$")
RESET = re.compile(r"^reset (\S+) (\S+) (\S+)$")
SOURCE = re.compile(r"^(port:\S+|reg:(\S+))$")
RULE = re.compile(r"^max (slew|capacitance|fanout)$")
RULE_HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$")
RULE_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) \(VIOLATED\)$")


class ReportError(Exception):
    """A report that is missing, garbled or incomplete."""


def parse_endpoints(lines):
    """Endpoint tables of report_checks -format end: {group: [(endpoint, slack, violated)]}."""
    groups = {}
    group = None
    for line in lines:
        text = line.strip()
        if not text or any(pattern.match(text) for pattern in HEADER):
            continue
        heading = GROUP.match(text)
        if heading:
            group = heading[2]
            groups.setdefault(group, [])
            continue
        row = ENDPOINT.match(text)
        if row is None or group is None:
            raise ReportError(f"unparsed endpoint line: {line!r}")
        slack = float(row[5])
        # a slack under half the last digit prints as -0.000
        violated = row[6] == "VIOLATED"
        if violated != row[5].startswith("-") or (not violated and slack < 0):
            raise ReportError(f"slack and verdict disagree: {line!r}")
        groups[group].append((row[1], slack, violated))
    return groups


def summarise(groups):
    """Worst slack, failing endpoints, endpoints and total negative slack of each group and of all."""
    summary = {}
    every = []
    for group, rows in groups.items():
        if not rows:
            raise ReportError(f"group {group} has no endpoint")
        summary[group] = figures(rows)
        every += rows
    if not every:
        raise ReportError("no endpoint at all")
    summary["all"] = figures(every)
    return summary


def figures(rows):
    """Worst slack, failing endpoints, endpoints and total negative slack of rows."""
    return {
        "worst": min(slack for _, slack, _ in rows),
        "failing": sum(1 for _, _, violated in rows if violated),
        "endpoints": len(rows),
        "tns": round(sum(slack for _, slack, violated in rows if violated), 3),
    }


def parse_totals(lines):
    """OpenSTA's own total negative slack, setup and hold."""
    totals = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = TNS.match(text)
        if match is None:
            raise ReportError(f"unparsed total line: {line!r}")
        totals["setup" if match[1] == "max" else "hold"] = float(match[2])
    if set(totals) != {"setup", "hold"}:
        raise ReportError(f"totals incomplete: {sorted(totals)}")
    return totals


def clock_of(domain):
    """The clock of a domain."""
    return domain.removesuffix("_fall")


def parse_resets(lines):
    """Sources of every asynchronous reset pin, counted by the pin's domain (clock and edge): raw (the rst_n
    port itself), own (a register of the same clock, on either edge) and foreign (a register of another clock).
    Domains without a flip-flop are left out."""
    counts = {domain: {"raw": 0, "own": 0, "foreign": 0} for domain in DOMAINS}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = RESET.match(text)
        if match is None or match[1] not in counts:
            raise ReportError(f"unparsed reset line: {line!r}")
        domain = match[1]
        kinds = set()
        for source in match[3].split(","):
            found = SOURCE.match(source)
            if found is None or (found[2] is not None and found[2] not in DOMAINS):
                raise ReportError(f"unknown reset source {source!r} in {line!r}")
            if found[2] is None:
                kinds.add("raw")
            else:
                # either edge of the same clock: OpenSTA times the release
                kinds.add("own" if clock_of(found[2]) == clock_of(domain) else "foreign")
        # the worst kind of the pin's sources
        for kind in ("foreign", "raw", "own"):
            if kind in kinds:
                counts[domain][kind] += 1
                break
    return {domain: value for domain, value in counts.items() if any(value.values())}


def parse_design_rules(text):
    """Pins over the Liberty slew, capacitance and fanout limits, from report_check_types -violators."""
    counts = {"slew": 0, "capacitance": 0, "fanout": 0}
    rule = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or HEADER[2].match(stripped) or RULE_HEADER.match(stripped):
            continue
        heading = RULE.match(stripped)
        if heading:
            rule = heading[1]
            continue
        row = RULE_ROW.match(stripped)
        if row is None or rule is None or not row[4].startswith("-"):
            raise ReportError(f"unparsed design rule line: {line!r}")
        counts[rule] += 1
    return counts


def split_sections(text):
    """The STA log's sections between its @@ markers; every section must be there, ending with end."""
    sections = {}
    name = None
    for line in text.splitlines():
        marker = SECTION.match(line.strip())
        if marker:
            name = marker[1]
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
        elif line.strip():
            raise ReportError(f"unparsed line before the tables: {line!r}")
    expected = {"setup", "hold", "half_cycle", "totals", "resets", "paths", "end"}
    if set(sections) != expected:
        raise ReportError(f"STA log sections {sorted(sections)}, expected {sorted(expected)}")
    if any(line.strip() for line in sections["paths"] + sections["end"]):
        raise ReportError("unexpected output after the tables")
    return sections


def parse_sta(text):
    """All figures of one corner's STA log."""
    sections = split_sections(text)
    setup = parse_endpoints(sections["setup"])
    hold = parse_endpoints(sections["hold"])
    half = parse_endpoints(sections["half_cycle"])
    totals = parse_totals(sections["totals"])
    result = {
        "setup": summarise(setup),
        "hold": summarise(hold),
        "half_cycle": summarise(half) if any(half.values()) else None,
        "resets": parse_resets(sections["resets"]),
    }
    # own sums against OpenSTA's
    for check in ("setup", "hold"):
        if abs(result[check]["all"]["tns"] - min(0.0, totals[check])) > 0.01 + 0.001 * result[check]["all"]["failing"]:
            raise ReportError(f"{check} total {result[check]['all']['tns']} against OpenSTA's {totals[check]}")
    return result


def parse_stat(text):
    """Cells, flip-flops and latches of yosys's stat -json; every cell must be a kit cell."""
    try:
        modules = json.loads(text)["modules"]
        module = modules["\\controller"]
        cells = int(module["num_cells"])
        by_type = module["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"yosys statistics unreadable: {error}")
    unmapped = [name for name in by_type if not name.startswith(PREFIX)]
    if unmapped:
        raise ReportError(f"unmapped cells: {unmapped}")
    if sum(by_type.values()) != cells:
        raise ReportError("cell counts by type do not add up")
    flops = sum(count for name, count in by_type.items() if re.match(PREFIX + r"(s?e?df|dfbb)", name))
    # dlygate and dlymetal are delays
    latches = sum(count for name, count in by_type.items()
                  if re.match(PREFIX + r"(dl(?!y)|sdlclkp|lpflow_inputisolatch)", name))
    return {"cells": cells, "flops": flops, "latches": latches}


def liberty(view):
    """A corner's Liberty file in the kit."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"{PREFIX}{view}.lib"
    if not path.is_file():
        raise ReportError(f"no Liberty file {path}")
    return path


def run(command, log, cwd):
    """Run a tool with its output in log; fail on a non-zero status."""
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd).returncode
    if status != 0:
        raise ReportError(f"{command[0]} failed with status {status}, see {log}")


def synthesise(out):
    """Yosys with read_slang, mapped on the typical view; the netlist and its statistics."""
    view = liberty(MAPPING_VIEW)
    sources = " ".join(sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")))
    if not sources:
        raise ReportError("no RTL in rtl/")
    script = out / "synth.ys"
    script.write_text(
        f"read_slang {sources} --top controller\n"
        "synth -top controller -flatten\n"
        "check -assert\n"
        f"dfflibmap -liberty {view}\n"
        f"abc -liberty {view}\n"
        "opt_clean\n"
        "setundef -zero\n"
        f"hilomap -hicell {PREFIX}conb_1 HI -locell {PREFIX}conb_1 LO\n"
        f"tee -q -o {out / 'stat.json'} stat -json -liberty {view}\n"
        f"write_verilog -noattr -noexpr {out / 'controller.v'}\n"
    )
    run(["yosys", "-q", "-l", str(out / "synth.log"), str(script)], out / "yosys.out", out)
    for name in ("stat.json", "controller.v"):
        if not (out / name).is_file():
            raise ReportError(f"yosys wrote no {name}")
    return parse_stat((out / "stat.json").read_text())


def time_corner(out, view):
    """OpenSTA at one corner; its figures."""
    folder = out / view
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "sta.tcl"
    script.write_text(STA.format(
        liberty=liberty(view), netlist=out / "controller.v", sdc=out / "controller.sdc",
        paths_max=folder / "paths_setup.txt", paths_min=folder / "paths_hold.txt",
        paths_half=folder / "paths_half_cycle.txt", design_rules=folder / "design_rules.txt"))
    log = folder / "sta.log"
    run(["sta", "-no_splash", "-exit", str(script)], log, folder)
    for name in ("paths_setup.txt", "paths_hold.txt", "paths_half_cycle.txt", "design_rules.txt"):
        if not (folder / name).is_file():
            raise ReportError(f"OpenSTA wrote no {folder / name}")
    result = parse_sta(log.read_text())
    result["design_rules"] = parse_design_rules((folder / "design_rules.txt").read_text())
    return result


def verdicts(result):
    """What fails at one corner: negative slack, and resets released outside their own domain."""
    misses = []
    for check in ("setup", "hold"):
        if result[check]["all"]["failing"]:
            misses.append(f"{check}: {result[check]['all']['failing']} endpoints, "
                          f"worst {result[check]['all']['worst']:.3f} ns")
    for clock in CLOCKS:
        raw = sum(counts["raw"] for domain, counts in result["resets"].items() if clock_of(domain) == clock)
        if raw > RAW_RESETS_ALLOWED:
            misses.append(f"{clock}: {raw} flip-flops take rst_n without a synchronised release")
    for domain, counts in result["resets"].items():
        if counts["foreign"]:
            misses.append(f"{domain}: {counts['foreign']} flip-flops take a reset from another clock")
    return misses


def report_lines(stat, corners):
    """The report, one figure a line."""
    lines = [
        "# controller, unplaced netlist, ideal clocks, 5% derate (OpenSTA); synthesis by yosys on the "
        f"{MAPPING_VIEW} view",
        f"synthesis cells {stat['cells']} flops {stat['flops']} latches {stat['latches']}",
        f"clocks ref_clk {REF_PERIOD} ns, div_clk {DIV_PERIOD} ns, pump_pulse {PUMP_PERIOD} ns, asynchronous",
    ]
    for view, result in corners.items():
        for check in ("setup", "hold"):
            for group, value in result[check].items():
                lines.append(f"{view} {check} {group} worst {value['worst']:.3f} failing {value['failing']} "
                             f"endpoints {value['endpoints']} tns {value['tns']:.3f}")
        half = result["half_cycle"]
        if half is None:
            lines.append(f"{view} half_cycle none")
        else:
            value = half["all"]
            lines.append(f"{view} half_cycle worst {value['worst']:.3f} failing {value['failing']} "
                         f"endpoints {value['endpoints']}")
        for domain, counts in result["resets"].items():
            lines.append(f"{view} resets {domain} raw {counts['raw']} own {counts['own']} "
                         f"foreign {counts['foreign']}")
        rules = result["design_rules"]
        lines.append(f"{view} design_rules unbuffered, pins over slew {rules['slew']} capacitance "
                     f"{rules['capacitance']} fanout {rules['fanout']}")
        misses = verdicts(result)
        lines.append(f"{view} verdict {'pass' if not misses else 'fail: ' + '; '.join(misses)}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    report = out / "report.txt"
    report.unlink(missing_ok=True)
    try:
        stat = synthesise(out)
        (out / "controller.sdc").write_text(SDC)
        corners = {view: time_corner(out, view) for view in args.corners}
    except ReportError as error:
        print(f"timing_unplaced: {error}", file=sys.stderr)
        return 2
    lines = report_lines(stat, corners)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"report in {report}")
    misses = [line for line in lines if " verdict fail" in line]
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
