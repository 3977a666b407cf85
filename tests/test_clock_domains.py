"""Controller clock domains in Icarus"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ("k6_divided_edges_from_reset", "k6_divided_count_latency", "k6_pump_pulses_from_reset",
         "k6_reset_asserts_at_once", "k6_lock_with_divided_equal_reference", "k7_watchdog_divided_submultiples",
         "k7_watchdog_stop_limit")
VERDICT = re.compile(r"^case (\S+): (pass|FAIL.*)$")


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    """Each case's verdict from one run of tb/clock_domains_test.sv."""
    image = tmp_path_factory.mktemp("clock_domains") / "clock_domains_test.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", "clock_domains_test", "-o", str(image),
                            str(ROOT / "tb" / "clock_domains_test.sv"), *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert re.search(r"^failures = \d+$", run.stdout, re.M), "the test did not finish"
    found = {}
    for line in run.stdout.splitlines():
        match = VERDICT.match(line)
        if match:
            found[match[1]] = match[2]
    return found


@pytest.mark.parametrize("case", CASES)
def test_clock_domain_case(verdicts, case):
    print(f"{case} runs and passes")
    assert verdicts.get(case) == "pass", verdicts.get(case, "case did not run")
