"""CPU report and calibration of CI"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    """A module from scripts/."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cpu_report = script("cpu_report")
calibrate_cpu = script("calibrate_cpu")

CONFIG = """
[[bench]]
name = "tuning"
command = "python3 benches/tuning.py"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
"""


def sign_off_run(root, figures):
    """A configuration and its run folder with one cpu_time_s.txt for each (bench, corner, text)."""
    config = root / "demo.toml"
    config.write_text(CONFIG)
    for bench, corner, text in figures:
        folder = root / "build" / "demo" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cpu_time_s.txt").write_text(text)
    return config


def row(output, name):
    """The numbers of one bench's row of the report."""
    line = next(line for line in output.splitlines() if line.split()[:len(name.split())] == name.split())
    return [float(word) for word in re.findall(r"-?\d+\.\d+|\b\d+\b", line)]


def test_report_known_answer(tmp_path, capsys):
    config = sign_off_run(tmp_path, [("tuning", "tt", "60.0\n"), ("tuning", "ss_hot", "120.0\n"),
                                     ("trim", "tt", "30.0\n")])
    calibration = tmp_path / "calibration_cpu_s.txt"
    calibration.write_text("30.0\n")
    times = tmp_path / "ci_times.txt"
    times.write_text("0m0.010s 0m0.002s\n3m30.000s 0m30.000s\n")

    assert cpu_report.main(config, tmp_path / "build", calibration, times) == 0
    output = capsys.readouterr().out
    assert row(output, "tuning") == [3.0, 2, 30.0, 6.0]
    assert row(output, "trim") == [0.5, 1, 30.0, 1.0]
    assert row(output, "total")[:4] == [3.5, 3, 30.0, 7.0]
    assert row(output, "whole run") == [4.0, 30.0, 8.0]
    assert "loop         no figure" in output


def test_report_units_follow_the_calibration(tmp_path, capsys):
    # the same benches on a machine twice as slow give the same units
    config = sign_off_run(tmp_path, [("tuning", "tt", "120.0\n"), ("trim", "tt", "60.0\n")])
    calibration = tmp_path / "calibration_cpu_s.txt"
    calibration.write_text("60.0\n")
    cpu_report.main(config, tmp_path / "build", calibration)
    output = capsys.readouterr().out
    assert row(output, "total")[:4] == [3.0, 2, 60.0, 3.0]
    assert "whole run" not in output


@pytest.mark.parametrize("text", [None, "", "fast\n", "nan\n", "0\n", "-30\n"])
def test_report_fails_without_a_calibration_figure(tmp_path, text):
    config = sign_off_run(tmp_path, [("tuning", "tt", "60.0\n")])
    calibration = tmp_path / "calibration_cpu_s.txt"
    if text is not None:
        calibration.write_text(text)
    with pytest.raises(SystemExit):
        cpu_report.main(config, tmp_path / "build", calibration)


@pytest.mark.parametrize("text", ["", "sixty\n", "inf\n", "-1\n"])
def test_report_fails_on_a_garbled_bench_figure(tmp_path, text):
    config = sign_off_run(tmp_path, [("tuning", "tt", "60.0\n"), ("trim", "tt", text)])
    calibration = tmp_path / "calibration_cpu_s.txt"
    calibration.write_text("30.0\n")
    with pytest.raises(SystemExit):
        cpu_report.main(config, tmp_path / "build", calibration)


@pytest.mark.parametrize("text", ["", "0m0.010s 0m0.002s\n", "0m0.010s 0m0.002s\n3m30s\n", "a b\nc d\n"])
def test_report_fails_on_garbled_times(tmp_path, text):
    config = sign_off_run(tmp_path, [("tuning", "tt", "60.0\n")])
    calibration = tmp_path / "calibration_cpu_s.txt"
    calibration.write_text("30.0\n")
    times = tmp_path / "ci_times.txt"
    times.write_text(text)
    with pytest.raises(SystemExit):
        cpu_report.main(config, tmp_path / "build", calibration, times)


def calibration_log(period="2.49650e+03", points="7942"):
    """The tail of a calibration run's log as ngspice writes it."""
    return (f"t_first             =   1.29128e-08\nt_last              =   1.37738e-07\n"
            f"period_ps           =  {period}\n\nTransient timepoints = 8568\nAccepted timepoints = {points}\n"
            "Rejected timepoints = 626\n")


def test_calibration_reads_its_figures():
    assert calibrate_cpu.figures(calibration_log()) == (pytest.approx(2496.5), 7942)
    calibrate_cpu.check(*calibrate_cpu.figures(calibration_log()))


@pytest.mark.parametrize("log", [
    calibration_log().replace("period_ps", "period"),
    calibration_log().replace("Accepted timepoints = 7942\n", ""),
    calibration_log(period="failed"),
    calibration_log(points="many"),
    calibration_log(period="nan"),
    calibration_log() + calibration_log(),
])
def test_calibration_fails_on_a_garbled_log(log):
    with pytest.raises(calibrate_cpu.CalibrationError):
        calibrate_cpu.check(*calibrate_cpu.figures(log))


@pytest.mark.parametrize("period, points", [(1248.25, 7942), (2499.5, 7942), (2493.5, 7942), (2496.5, 3971),
                                            (2496.5, 8200)])
def test_calibration_fails_on_other_work(period, points):
    with pytest.raises(calibrate_cpu.CalibrationError):
        calibrate_cpu.check(period, points)


def test_calibration_fails_without_the_kit_and_leaves_no_figure(tmp_path):
    record = tmp_path / "calibration_cpu_s.txt"
    record.write_text("30.0\n")
    assert calibrate_cpu.main(tmp_path / "run", record, pdk_root=tmp_path / "no_kit") == 1
    assert not record.exists()
