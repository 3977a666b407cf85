"""Blocks bench survey codes"""

import pytest

import blocks
import ring_runs


def test_typical_corner_stops_at_the_first_band_below_the_target():
    # band 42 at tt is guessed near 345 MHz, well below 500 MHz; band 21 near 731 MHz is not
    assert blocks.bracketing_codes((500e6,), "tt") == (0, 21, 42)


def test_slow_target_or_fast_corner_keeps_the_last_band():
    # 400 MHz over 1.2 is 333 MHz, above band 42's 345 MHz guess at tt
    assert blocks.bracketing_codes((500e6, 400e6), "tt") == (0, 21, 42, 63)
    assert blocks.bracketing_codes((400e6, 500e6), "tt") == (0, 21, 42, 63)
    # band 42 runs near 676 MHz at ff_cold
    assert blocks.bracketing_codes((500e6,), "ff_cold") == blocks.SURVEY_CODES


def test_corner_without_a_guess_takes_every_band():
    assert "sf_hot" not in ring_runs.GUESS
    assert blocks.bracketing_codes((500e6,), "sf_hot") == blocks.SURVEY_CODES


def test_bracket_factor_decides():
    # band 42 at tt: just above and just below the factor
    f42 = 1 / ring_runs.guess_period(42, "tt")
    assert blocks.bracketing_codes((f42 * blocks.SURVEY_BRACKET * 1.01,), "tt") == (0, 21, 42)
    assert blocks.bracketing_codes((f42 * blocks.SURVEY_BRACKET * 0.99,), "tt") == blocks.SURVEY_CODES


@pytest.mark.parametrize("codes", [(0,), (21, 42), (0, 42), ()])
def test_survey_codes_must_be_a_leading_part(codes):
    env = {"name": "tt"}
    with pytest.raises(blocks.BenchError):
        blocks.loop_blocks(env, survey_codes=codes)
