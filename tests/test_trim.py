"""Gap, quadrature and trim rule tests"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, gap_extremes, lo_gaps, quadrature_errors, seen_high, worst_abs
import ring_runs
from ring_runs import Tuning
from trim_rules import SequenceError, read_sequence, successive_trim, tracking, tracking_raised

PERIOD = 2.5e-9
CASES = Path(__file__).resolve().parent / "cases"


def four_phases(offsets, widths, cycles=4, period=PERIOD):
    """Rise and fall times of LO0 to LO3, each LOk offset from k quarter periods and given its own width."""
    index = np.arange(cycles)[:, None]
    rises = index * period + np.arange(4) * period / 4 + np.asarray(offsets)
    falls = rises + np.asarray(widths)
    return [rises[:, k] for k in range(4)], [falls[:, k] for k in range(4)]


# gaps

def test_lo_gaps_known_answer():
    # gap k = rise of LO(k+1) minus fall of LOk: 628 - 600, 1248 - 1238, 1876 - 1838, 2500 - 2481 ps
    rises, falls = four_phases([0, 3e-12, -2e-12, 1e-12], [600e-12, 610e-12, 590e-12, 605e-12])
    gaps = lo_gaps(rises, falls, -PERIOD / 8, 3 * PERIOD - PERIOD / 8)
    assert gaps.shape == (3, 4)
    assert np.allclose(gaps, [[28e-12, 10e-12, 38e-12, 19e-12]] * 3, atol=1e-15)


@pytest.mark.parametrize("width", [640e-12, 950e-12, 1100e-12])
def test_lo_gaps_overlap_is_negative(width):
    rises, falls = four_phases([0, 0, 0, 0], [width, 625e-12, 625e-12, 625e-12])
    gaps = lo_gaps(rises, falls, -PERIOD / 8, 3 * PERIOD - PERIOD / 8)
    assert gaps.shape == (3, 4)
    assert np.allclose(gaps[:, 0], 625e-12 - width, atol=1e-15)
    assert np.allclose(gaps[:, 1:], 0, atol=1e-15)


def test_lo_gaps_swapped_edges_differ():
    rises, falls = four_phases([0, 0, 0, 0], [500e-12] * 4)
    with pytest.raises(MeasureError):
        lo_gaps(falls, rises, -PERIOD / 8, 3 * PERIOD - PERIOD / 8)


@pytest.mark.parametrize("case", ["three", "missing_rise", "empty_window", "reversed_window", "nan"])
def test_lo_gaps_bad_input(case):
    rises, falls = four_phases([0, 0, 0, 0], [600e-12] * 4)
    start, stop = -PERIOD / 8, 3 * PERIOD - PERIOD / 8
    if case == "three":
        rises, falls = rises[:3], falls[:3]
    elif case == "missing_rise":
        rises[2] = np.delete(rises[2], 1)
    elif case == "empty_window":
        start, stop = 10 * PERIOD, 11 * PERIOD
    elif case == "reversed_window":
        start, stop = stop, start
    else:
        falls[1] = falls[1].copy()
        falls[1][0] = np.nan
    with pytest.raises(MeasureError):
        lo_gaps(rises, falls, start, stop)


@pytest.mark.parametrize("order", [0, 1])
def test_gap_extremes_both_orders(order):
    low = np.array([[12e-12, 30e-12]])
    high = np.array([[25e-12, 61e-12]])
    tables = [low, high] if order == 0 else [high, low]
    assert gap_extremes(tables) == (12e-12, 61e-12)


def test_gap_extremes_bad_input():
    with pytest.raises(MeasureError):
        gap_extremes([])
    with pytest.raises(MeasureError):
        gap_extremes([np.array([1e-12, np.nan])])


# quadrature

def test_quadrature_known_answer():
    # LO1 2 degrees late, LO2 on time, LO3 1.5 degrees early
    offsets = np.array([0, 2, 0, -1.5]) / 360 * PERIOD
    rises, _ = four_phases(offsets, [600e-12] * 4)
    errors = quadrature_errors(rises, 0, 3 * PERIOD)
    assert errors.shape == (3, 3)
    assert np.allclose(errors, [[2, 0, -1.5]] * 3, atol=1e-9)
    assert worst_abs(errors) == pytest.approx(2)


def test_quadrature_swapped_phases():
    rises, _ = four_phases([0, 0, 0, 0], [600e-12] * 4)
    swapped = [rises[0], rises[3], rises[2], rises[1]]
    errors = quadrature_errors(swapped, 0, 3 * PERIOD)
    assert np.allclose(errors, [[180, 0, -180]] * 3, atol=1e-9)


@pytest.mark.parametrize("case", ["missing", "extra", "three", "no_cycle"])
def test_quadrature_bad_input(case):
    rises, _ = four_phases([0, 0, 0, 0], [600e-12] * 4)
    start, stop = 0, 3 * PERIOD
    if case == "missing":
        rises[2] = np.delete(rises[2], 1)
    elif case == "extra":
        rises[1] = np.sort(np.append(rises[1], PERIOD * 1.9))
    elif case == "three":
        rises = rises[:3]
    else:
        start, stop = 5 * PERIOD, 6 * PERIOD
    with pytest.raises(MeasureError):
        quadrature_errors(rises, start, stop)


@pytest.mark.parametrize("values, worst", [([1.0, -3.0], 3.0), ([-3.0, 1.0], 3.0), ([2.5, -0.5], 2.5), ([-0.5, 2.5], 2.5)])
def test_worst_abs_both_orders(values, worst):
    assert worst_abs(values) == worst


def test_worst_abs_bad_input():
    with pytest.raises(MeasureError):
        worst_abs([])
    with pytest.raises(MeasureError):
        worst_abs([1.0, np.inf])


# gap_short window

def test_seen_high():
    time = np.linspace(0, 10e-9, 101)
    pulse = np.where((time > 4e-9) & (time < 5e-9), 1.8, 0.0)
    assert seen_high(time, pulse, 0.9, 3e-9, 6e-9)
    assert not seen_high(time, pulse, 0.9, 6e-9, 9e-9)
    assert not seen_high(time, pulse, 0.9, 1e-9, 3.9e-9)
    with pytest.raises(MeasureError):
        seen_high(time, pulse, 0.9, 6e-9, 11e-9)
    with pytest.raises(MeasureError):
        seen_high(time, pulse[:-1], 0.9, 1e-9, 2e-9)


# controller trim rules

def test_successive_trim_threshold():
    code, steps = successive_trim(lambda trial: trial > 27)
    assert code == 27
    assert [step["trial"] for step in steps] == [32, 16, 24, 28, 26, 27]
    assert [step["kept"] for step in steps] == [0, 1, 1, 0, 1, 1]


@pytest.mark.parametrize("short, final", [(lambda trial: True, 0), (lambda trial: False, 63)])
def test_successive_trim_ends(short, final):
    assert successive_trim(short)[0] == final


@pytest.mark.parametrize("start, ceiling", [(31, None), (22, 64)])
def test_tracking_settles_below_the_short_code(start, ceiling):
    code, ending, steps = tracking(start, lambda trial: trial > 27, windows=20, ceiling=ceiling)
    assert ending == "settled" and code == 27
    assert steps[-1]["code"] == 27 and steps[-1]["gap_short"] == 0
    lowest_short = 64
    for step in steps:
        assert step["code"] < lowest_short
        if step["gap_short"]:
            lowest_short = step["code"]


def test_tracking_never_returns_to_a_short_code():
    # The search dropped code 23, so the rule holds 22 though 23 would be clean now, and never applies 28 again.
    code, ending, steps = tracking(22, lambda trial: trial > 27, windows=20)
    assert ending == "settled" and code == 22 and len(steps) == 1
    code, ending, steps = tracking(28, lambda trial: trial > 27, windows=20, ceiling=64)
    assert [step["code"] for step in steps] == [28, 27] and ending == "settled" and code == 27


def test_tracking_stops_at_window_count():
    code, ending, steps = tracking(10, lambda trial: trial > 40, windows=5, ceiling=64)
    assert ending == "windows" and code == 15 and len(steps) == 5


@pytest.mark.parametrize("start, short, final", [(2, lambda trial: True, 0), (61, lambda trial: False, 63)])
def test_tracking_pins_at_the_ends(start, short, final):
    code, ending, steps = tracking(start, short, windows=20, ceiling=64)
    assert ending == "pinned" and code == final and len(steps) == 3


def recorded(kind):
    """The recorded sequences of one kind in tests/cases, read."""
    files = sorted(CASES.glob(f"*_bench_{kind}_*.txt"))
    assert files, f"no recorded {kind} sequence in tests/cases"
    return [(path, *read_sequence(path)) for path in files]


def test_recorded_sequences_replay():
    for path, kind, titles, records in recorded("search"):
        print(f"replaying {path.name}")
        assert kind == "search" and titles[0].startswith("Generated by ")
        shorts = {record["trial"]: record["gap_short"] for record in records}
        code, steps = successive_trim(lambda trial: shorts[trial])
        assert steps == records
        assert code == records[-1]["code"]


# vtune model that holds the frequency

def test_tuning_known_answer():
    tuning = Tuning(np.log(400e6), 0.25)
    assert tuning.vtune(400e6 * np.exp(0.025)) == pytest.approx(1.0)
    assert tuning.vtune(400e6 * np.exp(-0.05)) == pytest.approx(0.7)
    assert tuning.vtune(400e6 * 2) == 1.3
    assert tuning.vtune(400e6 / 2) == 0.5


def test_tuning_correction_follows_the_run():
    tuning = Tuning(np.log(400e6), 0.25)
    tuning.correct(0.95, 1 / (1.01 * np.exp(tuning.predict(0.95))))
    assert tuning.log_f0 == pytest.approx(np.log(400e6) + np.log(1.01))
    assert tuning.vtune(400e6 * 1.01) == pytest.approx(0.9)


def test_recorded_tracking_replays():
    # The files hold an earlier rule's windows; the present rule, fed their answers, stays below the search's
    # dropped code and follows every answer.
    for path, kind, titles, records in recorded("tracking"):
        print(f"replaying {path.name}")
        assert kind == "tracking" and titles[0].startswith("Generated by ")
        shorts = {record["code"]: record["gap_short"] for record in records}
        start = records[0]["code"]
        code, ending, steps = tracking(start, lambda trial: shorts[trial], windows=len(records))
        assert all(step["code"] <= start for step in steps)
        assert all(step["next"] == step["code"] - step["gap_short"] or
                   (not step["gap_short"] and step["next"] == step["code"]) for step in steps)
        assert ending == "settled" and code == steps[-1]["next"]


# recorded sequence files

SEARCH = """# Trim search at tt (trim bench)
# bit trial gap_short kept code
5 32 0 1 32
4 48 1 0 32
3 40 1 0 32
2 36 0 1 36
1 38 1 0 36
0 37 0 1 37
"""

TRACKING = """# Trim tracking at 85 C (tracking bench)
# window code gap_short next
0 37 1 36
1 36 0 37
2 37 1 36
"""


def test_read_sequence_known_answer(tmp_path):
    (tmp_path / "search.txt").write_text(SEARCH)
    (tmp_path / "tracking.txt").write_text(TRACKING)
    kind, titles, records = read_sequence(tmp_path / "search.txt")
    assert (kind, titles) == ("search", ["Trim search at tt (trim bench)"])
    assert records[1] == {"bit": 4, "trial": 48, "gap_short": 1, "kept": 0, "code": 32}
    assert successive_trim(lambda trial: trial > 37)[1] == records
    kind, titles, records = read_sequence(tmp_path / "tracking.txt")
    assert kind == "tracking" and [record["next"] for record in records] == [36, 37, 36]


@pytest.mark.parametrize("text", [
    SEARCH.replace("4 48 1 0 32", "4 48 x 0 32"),
    SEARCH.replace("4 48 1 0 32", "4 48 1 0"),
    SEARCH.replace("gap_short", "gap"),
    SEARCH.split("5 32")[0],
    SEARCH + "# a title after the rows\n",
    SEARCH.replace("4 48 1 0 32", "4 48 1 0 64"),
    SEARCH.replace("4 48 1 0 32", "4 48 2 0 32"),
    SEARCH.replace("5 32 0 1 32", "6 32 0 1 32"),
    TRACKING.replace("1 36 0 37", "2 36 0 37"),
    TRACKING.replace("2 37 1 36", "2 37 0 38"),
    "",
])
def test_read_sequence_garbled_fails(tmp_path, text):
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(SequenceError):
        read_sequence(tmp_path / "garbled.txt")


def test_read_sequence_missing_fails(tmp_path):
    with pytest.raises(SequenceError):
        read_sequence(tmp_path / "missing.txt")


def test_guess_slope_inside_the_bank_at_both_ends():
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert ring_runs.guess_slope(63, corner) > 0
        assert ring_runs.guess_slope(0, corner) > 0
        middle = ring_runs.guess_slope(30, corner)
        assert middle == pytest.approx(ring_runs.guess_period(31, corner) - ring_runs.guess_period(30, corner))


def test_guess_slope_refuses_a_band_outside_the_bank():
    with pytest.raises(MeasureError):
        ring_runs.guess_slope(64, "tt")


# tracking with the detector's raised threshold

def test_tracking_raised_climbs_past_the_ceiling():
    # Code 21 called short at the search; now codes up to 22 are clean and 23 short. Each climb past the ceiling
    # comes from a clean window at the raised threshold after 16 held windows, and 23 is never applied.
    code, steps = tracking_raised(20, lambda trial: trial > 22, lambda trial: trial + 1 > 22, windows=60)
    assert code == 22
    assert [step["raised"] for step in steps[:18]] == [0] * 16 + [1, 0]
    assert steps[16]["code"] == 20 and steps[16]["next"] == 21
    assert steps[33]["raised"] == 1 and steps[33]["next"] == 22
    assert all(step["code"] <= 22 for step in steps)
    assert steps[50]["raised"] == 1 and steps[50]["gap_short"] == 1 and steps[50]["next"] == 22


def test_tracking_raised_short_keeps_the_code_and_threshold_short_moves_down():
    # a short at the raised threshold changes nothing; a short at the threshold moves down and lowers the ceiling
    code, steps = tracking_raised(30, lambda trial: trial > 30, lambda trial: True, windows=40, ceiling=31)
    assert code == 30 and all(step["next"] == 30 for step in steps)
    assert sum(step["raised"] for step in steps) == 2
    code, steps = tracking_raised(30, lambda trial: trial > 28, lambda trial: trial + 1 > 28, windows=40, ceiling=31)
    assert [step["next"] for step in steps[:3]] == [29, 28, 28] and code == 28
    assert all(step["code"] <= 30 for step in steps)


def test_tracking_raised_agrees_with_tracking_until_the_first_hold():
    for start, ceiling in ((31, 64), (22, None), (28, 64)):
        _, ending, first = tracking(start, lambda trial: trial > 27, windows=20, ceiling=ceiling)
        _, steps = tracking_raised(start, lambda trial: trial > 27, lambda trial: trial > 26, windows=len(first),
                                   ceiling=ceiling)
        assert [{key: step[key] for key in first[0]} for step in steps] == first



def test_tracking_without_the_raised_threshold_holds_where_the_gap_opens():
    # The product (RaisedGap = 0): the same answers as the climb above, but no raised window, so the trim stays at 20
    # for all 60 windows; a gap that closes is still followed down.
    code, steps = tracking_raised(20, lambda trial: trial > 22, None, windows=60)
    assert code == 20 and len(steps) == 60
    assert all(step["next"] == 20 and step["raised"] == 0 for step in steps)
    code, steps = tracking_raised(30, lambda trial: trial > 28, None, windows=40, ceiling=31)
    assert [step["next"] for step in steps[:3]] == [29, 28, 28] and code == 28
    assert sum(step["raised"] for step in steps) == 0

@pytest.mark.parametrize("code, windows", [(64, 5), (-1, 5), (10, -1)])
def test_tracking_raised_refuses_garbled_input(code, windows):
    with pytest.raises(ValueError):
        tracking_raised(code, lambda trial: False, lambda trial: False, windows=windows)
