"""Records of the loop runs outside CI"""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loop_long_fabricated_n8.log"

# record_loop_long imports record_sweeps from its own folder
sys.path.append(str(ROOT / "scripts"))


def script(name):
    """A module from scripts/."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record_sweeps = script("record_sweeps")
record_loop_long = script("record_loop_long")


def shortened(text, cycles):
    """The fabricated log with only the first cycle lines kept."""
    kept = [line for line in text.splitlines()
            if not re.match(r"^\s*cycle (\d+):", line) or int(line.split()[1].rstrip(":")) <= cycles]
    return "\n".join(kept) + "\n"


def as_n(text, n):
    """The fabricated log as a run at another N."""
    assert "\nn = 8\n" in text
    return text.replace("\nn = 8\n", f"\nn = {n}\n")


def cells(record, first):
    """Cells of the table row that starts with first."""
    line = next(line for line in record.splitlines() if line.startswith(f"| {first} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][1:]


def test_cycles_known_answer():
    rows = record_sweeps.cycles(CASE.read_text())
    assert len(rows) == 51
    assert rows[3] == (pytest.approx(7.92), pytest.approx(11.88))
    assert rows[50] == (pytest.approx(-10.00), pytest.approx(-8.99))
    figures = record_sweeps.figures(CASE.read_text())
    assert figures["step_error_pct"] == "12.34"
    assert figures["spur_dbc"] == "-61.20"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("  cycle 4: transistors    4.34 ps, model    8.75 ps\n", ""),
    lambda text: text.replace("transistors    7.92 ps", "transistors    nan ps"),
    lambda text: text.replace("transistors    7.92 ps", "transistors    7.9x ps"),
    lambda text: text.replace("  cycle 3: transistors    7.92 ps, model   11.88 ps", "  cycle 3: transistors 7.92 ps"),
    lambda text: re.sub(r"^\s*cycle .*\n", "", text, flags=re.M),
])
def test_cycles_fail_on_a_garbled_log(change):
    with pytest.raises(record_sweeps.LogError):
        record_sweeps.cycles(change(CASE.read_text()))


def long_runs(root, logs):
    """make loop-long's copies: a folder a run with its log and signoff sim's exit status."""
    for name, (text, status) in logs.items():
        folder = root / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
        (folder / "exit_status.txt").write_text(status)
    return root


def test_long_record_holds_both_trajectories(tmp_path):
    text = CASE.read_text()
    # the 650 MHz copy with its errors doubled, so that a swapped column shows
    doubled = re.sub(r"(transistors|model)\s+(-?\d+\.\d+) ps",
                     lambda match: f"{match[1]} {2 * float(match[2]):7.2f} ps", text)
    doubled = as_n(doubled, 13)
    runs = long_runs(tmp_path / "runs", {"n8": (text, "0\n"), "n13": (doubled, "1\n")})
    record = tmp_path / "loop_long.md"

    assert record_loop_long.main(runs, record) == 0
    written = record.read_text()
    assert "written by `make loop-long`" in written.splitlines()[2]
    assert cells(written, "3") == ["7.92", "11.88", "15.84", "23.76"]
    assert cells(written, "50") == ["-10.00", "-8.99", "-20.00", "-17.98"]
    assert cells(written, "400 MHz, N = 8") == ["0 (the bench finished)"]
    assert cells(written, "650 MHz, N = 13") == ["1 (failed)"]
    assert cells(written, "Model against transistors, % of the step (`step_error_pct`)") == ["12.34", "12.34"]
    assert cells(written, "N (`n`)") == ["8", "13"]


def test_long_record_keeps_a_missing_run(tmp_path):
    runs = long_runs(tmp_path / "runs", {"n8": (CASE.read_text(), "0\n"), "n13": (None, "")})
    record = tmp_path / "loop_long.md"

    assert record_loop_long.main(runs, record) == 1
    written = record.read_text()
    assert cells(written, "3") == ["7.92", "11.88", "missing", "missing"]
    assert cells(written, "650 MHz, N = 13") == ["missing"]
    assert "650 MHz is missing: no log at" in written


def test_long_record_refuses_a_run_of_other_length(tmp_path):
    # a ten-cycle log, as a stale run of the CI bench would leave
    short = shortened(CASE.read_text(), 10)
    runs = long_runs(tmp_path / "runs", {"n8": (short, "0\n"), "n13": (as_n(CASE.read_text(), 13), "0\n")})
    record = tmp_path / "loop_long.md"

    assert record_loop_long.main(runs, record) == 1
    written = record.read_text()
    assert cells(written, "3") == ["missing", "missing", "7.92", "11.88"]
    assert "400 MHz is missing: the log in" in written


def test_long_record_refuses_a_run_of_other_n(tmp_path):
    # the 400 MHz log copied where the 650 MHz run belongs
    runs = long_runs(tmp_path / "runs", {"n8": (CASE.read_text(), "0\n"), "n13": (CASE.read_text(), "0\n")})
    record = tmp_path / "loop_long.md"

    assert record_loop_long.main(runs, record) == 1
    written = record.read_text()
    assert cells(written, "3") == ["7.92", "11.88", "missing", "missing"]
    assert "gives N = 8, not 13" in written


def sweeps_run(root, logs):
    """A sweeps run folder with its table and log, and loop logs by (bench, corner)."""
    run = root / "build" / "signoff" / "padpulsering_sweeps"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text("| Row | Limit | Worst |\n|---|---|---|\n| demo row | at least 1 | 1 |\n")
    log = root / "sweeps.log"
    log.write_text("running\nSIGNOFF FAIL padpulsering_sweeps (not signed off)\n")
    for (bench, corner), text in logs.items():
        folder = run / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return run, log


def test_sweeps_record_holds_every_loop_run(tmp_path):
    ten = shortened(CASE.read_text(), 10)
    slower = ten.replace("transistors    7.92 ps", "transistors    8.92 ps")
    logs = {(bench, corner): ten for bench in ("loop_400", "loop_650") for corner in ("tt", "ss_hot", "ff_cold")}
    logs[("loop_650", "ss_hot")] = slower
    run, log = sweeps_run(tmp_path, logs)
    record = tmp_path / "sweeps.md"

    assert record_sweeps.main(run, log, record) == 0
    written = record.read_text()
    assert "written by `make sweeps`" in written
    assert "SIGNOFF FAIL padpulsering_sweeps" in written
    assert "| demo row | at least 1 | 1 |" in written
    section_400, section_650 = written.split("### 400 MHz")[1].split("### 650 MHz")
    assert cells(section_400, "3") == ["7.92", "11.88"] * 3
    assert cells(section_650, "3") == ["7.92", "11.88", "8.92", "11.88", "7.92", "11.88"]
    assert "| 11 |" not in written


def test_sweeps_record_keeps_missing_and_garbled_runs(tmp_path):
    ten = shortened(CASE.read_text(), 10)
    logs = {(bench, corner): ten for bench in ("loop_400", "loop_650") for corner in ("tt", "ss_hot", "ff_cold")}
    del logs[("loop_400", "ff_cold")]
    logs[("loop_650", "tt")] = re.sub(r"^\s*cycle .*\n", "", ten, flags=re.M)
    run, log = sweeps_run(tmp_path, logs)
    record = tmp_path / "sweeps.md"

    assert record_sweeps.main(run, log, record) == 1
    written = record.read_text()
    section_400, section_650 = written.split("### 400 MHz")[1].split("### 650 MHz")
    assert cells(section_400, "3") == ["7.92", "11.88", "7.92", "11.88", "missing", "missing"]
    assert cells(section_650, "3") == ["missing", "missing", "7.92", "11.88", "7.92", "11.88"]
    assert "ff_cold is missing: no log at" in section_400
    assert "tt is missing: the log holds no cycle lines" in section_650


def test_sweeps_record_fails_without_results(tmp_path):
    with pytest.raises(SystemExit):
        record_sweeps.main(tmp_path / "none", tmp_path / "sweeps.log", tmp_path / "sweeps.md")
