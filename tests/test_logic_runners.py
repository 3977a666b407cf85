"""Tests of the logic bench runners"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(folder):
    """Copy the RTL, the benches and the cases into a scratch project."""
    for name in ("rtl", "tb", "benches", "tests/cases"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def run(folder, script):
    return subprocess.run([sys.executable, str(folder / "tb" / script)], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder / "run")})


def test_reset_clean_copy_reports_no_unknown(tmp_path):
    result = run(copy_project(tmp_path), "run_reset.py")
    assert result.returncode == 0
    assert "unknown_outputs = 0" in result.stdout


def test_reset_garbled_rtl_fails(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "rtl" / "sequencer.sv").write_text("module sequencer (\n")
    result = run(folder, "run_reset.py")
    assert result.returncode != 0


def test_logic_garbled_bench_fails(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "tb" / "logic_bench.cpp").write_text("int main( {\n")
    result = run(folder, "run_logic.py")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_logic_garbled_or_missing_recorded_sequence_fails(tmp_path):
    folder = copy_project(tmp_path)
    cases = folder / "tests" / "cases"
    search = cases / "trim_bench_search_tt_400.txt"
    search.write_text(search.read_text().replace("gap_short kept", "gap kept"))
    for path in cases.glob("*_bench_tracking_*.txt"):
        path.unlink()
    result = run(folder, "run_logic.py")
    print(result.stdout[-2000:])
    assert result.returncode == 0
    assert "case replay_trim_bench_search_tt_400: FAIL: the last title names no known columns" in result.stdout
    assert "case replay_recorded_sequences: FAIL: no recorded search or no recorded tracking sequence" in result.stdout
    assert "failures = 0" not in result.stdout
