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


def test_plan_ahead_holds_the_settled_leads_longer():
    settings = [(5, 32, [0.5, 0.9])]
    periods = [[2.2e-9, 2.0e-9]]
    steps, windows, _ = tuning.plan(settings, periods, revolutions=4, ahead=2.0)
    # twice two revolutions after fire, twice one after the step
    assert windows[0][1] == pytest.approx(steps[0]["fire"] + tuning.FIRST + 4 * 2.2e-9)
    assert windows[1][1] - steps[0]["vtune"][1][0] == pytest.approx(tuning.SETTLE + 2 * 2.0e-9)
    # windows keep their length: nine revolutions for four read
    assert windows[1][2] - windows[1][1] == pytest.approx(9 * tuning.MARGIN * 2.0e-9 + 0.1e-9)


def test_rerun_settings_take_only_the_windows_that_lack():
    settings = [(5, 32, [0.5, 0.9, 1.3]), (9, 32, [0.5, 1.3]), (12, 32, [0.5, 1.3])]
    periods = [[2.2e-9, 2.0e-9, 1.8e-9], [3.3e-9, 2.7e-9], [3.5e-9, 2.9e-9]]
    results = {
        (5, 32, 0.5): (2.1e-9, 1.0, None, 1e-4), (5, 32, 0.9): (1.9e-9, 1.0, None, -2e-3),
        (5, 32, 1.3): (1.7e-9, 1.0, None, 5e-4), (9, 32, 0.5): (3.2e-9, 1.0, None, 0.0), (9, 32, 1.3): None,
        (12, 32, 0.5): (3.4e-9, 1.0, None, 0.0), (12, 32, 1.3): (2.8e-9, 1.0, None, 2e-3)}

    def lacks(key):
        return results.get(key) is None or tuning.unsettled(results[key], 1)

    again, guesses = tuning.rerun_settings(settings, periods, results, lacks)
    assert again == [(5, 32, [0.9]), (9, 32, [1.3]), (12, 32, [1.3])]
    # a drifted level keeps its read period with the spare, a missing one takes twice its guess
    assert guesses[0] == [pytest.approx(tuning.GUESS_SPARE * 1.9e-9)]
    assert guesses[1] == [pytest.approx(2 * 2.7e-9)]
    assert guesses[2] == [pytest.approx(tuning.GUESS_SPARE * 2.8e-9)]
    assert tuning.rerun_settings(settings, periods, results, lambda key: False) == ([], [])


def test_middle_period_from_the_nearest_band_read_at_all_three_levels():
    results = {
        (10, 32, 0.5): (2.2e-9,), (10, 32, 0.9): (2.0e-9,), (10, 32, 1.3): (1.8e-9,),
        (15, 32, 0.5): (3.0e-9,), (15, 32, 0.9): (2.0e-9,), (15, 32, 1.3): (1.5e-9,),
        (12, 32, 0.5): (2.4e-9,), (12, 32, 1.3): (2.0e-9,),
        (14, 32, 0.5): (2.8e-9,), (14, 32, 1.3): (1.6e-9,)}
    # band 12 lies nearer band 10, band 14 nearer band 15, whichever side
    expected_12 = tuning.GUESS_SPARE * 2.0e-9 / (2.2e-9 * 1.8e-9) ** 0.5 * (2.4e-9 * 2.0e-9) ** 0.5
    expected_14 = tuning.GUESS_SPARE * 2.0e-9 / (3.0e-9 * 1.5e-9) ** 0.5 * (2.8e-9 * 1.6e-9) ** 0.5
    assert tuning.middle_period(12, results) == pytest.approx(expected_12, rel=1e-9)
    assert tuning.middle_period(14, results) == pytest.approx(expected_14, rel=1e-9)
    assert tuning.middle_period(12, results) != pytest.approx(tuning.middle_period(14, results))
    # a band without both ends, or a band set without one read at all three, gives none
    assert tuning.middle_period(13, results) is None
    results[(12, 32, 1.3)] = None
    assert tuning.middle_period(12, results) is None
    assert tuning.middle_period(14, {key: value for key, value in results.items() if key[2] != 0.9}) is None


@pytest.mark.parametrize("megahertz, expected", [
    (0.69 * 400, 2), (0.71 * 400, 3), (500, 3), (1.29 * 650, 3), (1.31 * 650, 2)])
def test_end_levels_skip_0_9_volts_far_from_the_range(monkeypatch, megahertz, expected):
    monkeypatch.setattr(tuning.ring_runs, "guess_period", lambda code, corner: 1 / (megahertz * 1e6))
    levels = tuning.end_levels(63, "tt")
    assert len(levels) == expected and levels[0] == 0.5 and levels[-1] == 1.3
    # band 0 keeps all three, whatever its guess
    assert tuning.end_levels(0, "tt") == [0.5, 0.9, 1.3]


def test_end_levels_on_the_band_guesses():
    assert tuning.end_levels(63, "tt") == [0.5, 1.3]
    assert tuning.end_levels(0, "ss_hot") == [0.5, 0.9, 1.3]
    assert tuning.end_levels(63, "ff_cold") == [0.5, 0.9, 1.3]
    # a corner without guesses takes tt's
    assert tuning.end_levels(63, "no_such_corner") == [0.5, 1.3]
