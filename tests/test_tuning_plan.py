"""Tuning bench schedule tests"""

import pytest

import tuning


def test_pwl_steps_only_on_change():
    text = tuning.pwl([(0.0, "0"), (1e-9, "0"), (2e-9, "1.8"), (3e-9, "0")])
    assert text == "pwl(0 0 2e-09 0 2.1e-09 1.8 3e-09 1.8 3.1e-09 0)"


def test_plan_skips_one_revolution_and_keeps_windows_in_order():
    settings = [(5, 32, [0.5, 0.9, 1.3]), (9, 32, [0.5, 1.3])]
    periods = [[2.2e-9, 2.0e-9, 1.8e-9], [3.3e-9, 2.7e-9]]
    steps, windows, stop = tuning.plan(settings, periods, tail=True)
    assert [step["code"] for step in steps] == [5, 9]
    assert len(windows) == 5
    # the first window of a band opens one predicted period after its fire
    assert windows[0][1] == pytest.approx(steps[0]["fire"] + tuning.FIRST + 2.2e-9)
    assert windows[3][1] == pytest.approx(steps[1]["fire"] + tuning.FIRST + 3.3e-9)
    # each window is long enough for its predicted period, and none overlaps the next
    for (key, start, end), period in zip(windows, [2.2e-9, 2.0e-9, 1.8e-9, 3.3e-9, 2.7e-9]):
        assert end - start >= period
    assert all(a[2] <= b[1] for a, b in zip(windows, windows[1:]))
    # the next band's hold starts after the last window of the one before
    assert steps[1]["hold"] >= windows[2][2]
    # the run goes on half a period after the last window, so that its LO0 pulse can end
    assert stop == pytest.approx(windows[-1][2] + 2.7e-9 / 2)
    # without tail, as the loop and handover benches call it, the run ends with the last window
    assert tuning.plan(settings, periods)[2] == windows[-1][2]
    # vtune steps to each level before its window
    assert [level for _, level in steps[0]["vtune"]] == [0.5, 0.9, 1.3]


def test_plan_rejects_nothing_silently():
    with pytest.raises(ValueError):
        tuning.plan([(5, 32, [0.5, 1.3])], [[2e-9]])


def test_first_round_takes_every_eighth_band_and_the_last():
    assert tuning.first_round(list(range(1, 46))) == [1, 9, 17, 25, 33, 41, 45]
    assert tuning.first_round(list(range(7, 63))) == [7, 15, 23, 31, 39, 47, 55, 62]
    assert tuning.first_round([4]) == [4]
    with pytest.raises(ValueError):
        tuning.first_round([])


def test_interpolated_period_between_and_beyond_measured_bands():
    measured = {0: 1.0e-9, 8: 2.0e-9, 16: 4.0e-9}
    # between neighbours, whichever side is listed first
    assert tuning.interpolated_period(4, measured) == pytest.approx(1.5e-9)
    assert tuning.interpolated_period(12, {16: 4.0e-9, 8: 2.0e-9}) == pytest.approx(3.0e-9)
    # a measured band keeps its own period
    assert tuning.interpolated_period(8, measured) == 2.0e-9
    # beyond the set, along the two nearest bands, the slope of 8 to 16 and not of 0 to 8
    assert tuning.interpolated_period(20, measured) == pytest.approx(5.0e-9)
    assert tuning.interpolated_period(-4, {0: 1.0e-9, 8: 2.0e-9}) == pytest.approx(0.5e-9)


def test_interpolated_period_leans_on_the_near_side_across_a_wide_gap():
    # band 63 lies 18 codes away, so 46 follows the slope of 44 to 45
    measured = {44: 4.0e-9, 45: 4.1e-9, 63: 5.0e-9}
    assert tuning.interpolated_period(46, measured) == pytest.approx(4.2e-9)
    # mirrored, band 0 far below and two bands just above
    assert tuning.interpolated_period(17, {0: 1.0e-9, 18: 2.0e-9, 19: 2.1e-9}) == pytest.approx(1.9e-9)
    # with one band on each side only, the gap is bridged
    assert tuning.interpolated_period(30, {0: 1.0e-9, 60: 4.0e-9}) == pytest.approx(2.5e-9)


def test_interpolated_period_refuses_too_few_or_falling_bands():
    with pytest.raises(ValueError):
        tuning.interpolated_period(5, {0: 1.0e-9})
    with pytest.raises(ValueError):
        tuning.interpolated_period(5, {})
    # a line that falls through zero gives no period
    with pytest.raises(ValueError):
        tuning.interpolated_period(30, {0: 2.0e-9, 10: 1.0e-9})


def test_schedule_deck_bypass_only_when_asked(monkeypatch):
    monkeypatch.setattr(tuning.spice, "deck", lambda title, body, params=None: body)
    steps, _, stop = tuning.plan([(5, 32, [0.5, 1.3])], [[2.0e-9, 1.6e-9]])
    options = [line for line in tuning.schedule_deck(steps, stop, "test", bypass=True).splitlines()
               if line.startswith(".options")]
    assert options == [".options klu bypass=1"]
    # the default, which the loop and handover benches take
    options = [line for line in tuning.schedule_deck(steps, stop, "test").splitlines() if line.startswith(".options")]
    assert options == [".options klu"]


def test_plan_holds_each_vtune_step_longer_with_a_lead():
    settings = [(5, 32, [0.5, 0.9, 1.3])]
    periods = [[2.2e-9, 2.0e-9, 1.8e-9]]
    steps, windows, _ = tuning.plan(settings, periods, lead=0.5)
    plain = tuning.plan(settings, periods)[1]
    # the first window keeps its place after the skipped revolution
    assert windows[0][1] == pytest.approx(plain[0][1])
    # each later window opens half its predicted period after its vtune step settles, later than in the plain plan
    steps_at = [time for time, _ in steps[0]["vtune"][1:]]
    assert windows[1][1] - steps_at[0] == pytest.approx(tuning.SETTLE + 0.5 * 2.0e-9)
    assert windows[2][1] - steps_at[1] == pytest.approx(tuning.SETTLE + 0.5 * 1.8e-9)
    assert windows[2][1] - plain[2][1] == pytest.approx(0.5 * (2.0e-9 + 1.8e-9))


def test_schedule_deck_saves_the_signals_asked_for(monkeypatch):
    monkeypatch.setattr(tuning.spice, "deck", lambda title, body, params=None: body)
    steps, _, stop = tuning.plan([(5, 32, [0.5])], [[2.0e-9]])
    text = tuning.schedule_deck(steps, stop, "test", signals=tuning.SIGNALS + tuning.RESETS)
    saved = [line for line in text.splitlines() if line.startswith(".save")][0].split()[1:]
    assert saved == tuning.SIGNALS + [f"v(xring.xg{k}.rst)" for k in range(12)]


def test_plan_settled_reads_after_two_revolutions_from_fire_and_one_from_each_step():
    settings = [(5, 32, [0.5, 0.9, 1.3])]
    periods = [[2.2e-9, 2.0e-9, 1.8e-9]]
    steps, windows, _ = tuning.plan(settings, periods, revolutions=1)
    assert windows[0][1] == pytest.approx(steps[0]["fire"] + tuning.FIRST + 2 * 2.2e-9)
    steps_at = [time for time, _ in steps[0]["vtune"][1:]]
    assert windows[1][1] - steps_at[0] == pytest.approx(tuning.SETTLE + 2.0e-9)
    assert windows[2][1] - steps_at[1] == pytest.approx(tuning.SETTLE + 1.8e-9)
    # each window holds the revolution read, the next one and the spread of the taps' first rises
    for (_, start, end), period in zip(windows, periods[0]):
        assert end - start == pytest.approx(3 * tuning.MARGIN * period + 0.1e-9)
    # two revolutions each read twice as many
    twice = tuning.plan(settings, periods, revolutions=2)[1]
    assert twice[0][2] - twice[0][1] == pytest.approx(5 * tuning.MARGIN * 2.2e-9 + 0.1e-9)
    # a lead for the gate timing is not added to a settled plan
    assert tuning.plan(settings, periods, lead=0.65, revolutions=1)[1] == windows


@pytest.mark.parametrize("drift, revolutions, expected", [
    (1.2e-3, 1, True), (-1.2e-3, 1, True), (0.8e-3, 1, False), (-0.8e-3, 1, False), (5e-3, 0, False)])
def test_unsettled_both_signs(drift, revolutions, expected):
    assert tuning.unsettled((1e-9, 1.0, None, drift), revolutions) is expected
    assert tuning.unsettled(None, revolutions) is False
