import math
from pathlib import Path

import pytest

from make_cases import KNOWN_CODES, f0_mid_for
from vitaltrack import trim

CASES = Path(__file__).resolve().parent / "cases"


def test_law_end_points():
    assert trim.ratio(16) == pytest.approx(1.027)
    assert trim.ratio(0) == pytest.approx(0.7253, abs=1e-3)
    assert trim.ratio(31) == pytest.approx(1.4234, abs=1e-3)
    assert trim.ratio(17) / trim.ratio(16) == pytest.approx(1.022)


@pytest.mark.parametrize("law", ["slow", "fast"])
@pytest.mark.parametrize("code", KNOWN_CODES)
def test_procedure_finds_the_known_code(law, code):
    f0_mid, picked, clamped = trim.procedure(CASES / f"{law}_law_code{code:02d}.csv")
    assert (picked, clamped) == (code, False)


@pytest.mark.parametrize("code", [0, 1, 30, 31])
def test_known_codes_need_the_law(code):
    f0_mid = trim.procedure(CASES / f"slow_law_code{code:02d}.csv")[0]
    proportional = round(16 + math.log(trim.TARGET_HZ / f0_mid) / math.log(trim.STEP))
    assert proportional != code


@pytest.mark.parametrize("name", ["quoted_comment.csv", "byte_order_mark.csv"])
def test_comments_and_a_byte_order_mark_change_nothing(name):
    assert trim.procedure(CASES / name)[1] == 16


def test_same_code_from_either_frequency_order():
    ascending = trim.procedure(CASES / "ascending.csv")
    descending = trim.procedure(CASES / "descending.csv")
    assert ascending[1] == descending[1] == 23
    assert ascending[0] == pytest.approx(descending[0], rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("truncated.csv", "ends in the middle of a row"),
    ("garbled.csv", "field"),
    ("empty.csv", "empty"),
    ("header_only.csv", "no data"),
    ("non_numeric.csv", "not two numbers"),
    ("no_header.csv", "header"),
    ("single_edge.csv", "3 dB"),
    ("peak_at_end.csv", "peak lies at an end"),
    ("missing.csv", "cannot be read"),
    ("shuffled.csv", "rise or fall"),
    ("cut_last_row.csv", "no final line end"),
])
def test_bad_records_are_refused(name, message):
    with pytest.raises(ValueError, match=message):
        trim.procedure(CASES / name)


def test_direction_and_step():
    assert trim.pick(1.9e6)[0] > 16
    assert trim.pick(2.1e6)[0] < 16
    # three steps low at code 16 is code 19, not 17 (half the step) nor 22 (twice it)
    assert trim.pick(f0_mid_for(19, trim.LAW_POINTS)) == (19, False)


def test_slow_part_takes_the_nearer_code():
    # trim bench at slow, 27 C, extracted core: f0 1.6270 MHz at code 16, and at codes 24, 25
    # and 26 1.9279, 1.9692 and 2.0116 MHz, so code 26 is the nearer; f0 proportional to k took 25
    assert trim.f0_law(25, 1.6270e6) == pytest.approx(1.9692e6, rel=3e-3)
    assert trim.f0_law(26, 1.6270e6) == pytest.approx(2.0116e6, rel=3e-3)
    assert trim.pick(1.6270e6) == (26, False)
    assert 16 + math.log(2.0 / 1.6270) / math.log(trim.STEP) < 25.5


def test_step_error_follows_f0_at_code_16():
    (f0_low, error_low), (f0_high, error_high) = trim.LAW_POINTS
    assert trim.step_error_at_mid(f0_low) == pytest.approx(error_low)
    assert trim.step_error_at_mid(f0_high) == pytest.approx(error_high)
    assert trim.step_error_at_mid(1e6) == pytest.approx(error_low)
    assert error_high < trim.step_error_at_mid(2e6) < error_low


def test_out_of_range_is_clamped_and_said():
    assert trim.pick(1.0e6) == (31, True)
    assert trim.pick(4.0e6) == (0, True)


@pytest.mark.parametrize("bad", [0.0, -2e6, float("nan"), float("inf"), "2e6", None])
def test_bad_measurement_is_refused(bad):
    with pytest.raises(ValueError):
        trim.pick(bad)


@pytest.mark.parametrize("bad", [-1, 32, 3.5])
def test_bad_code_is_refused(bad):
    with pytest.raises(ValueError):
        trim.ratio(bad)


def test_bits():
    assert trim.bits(16) == [0, 0, 0, 0, 1]
    assert trim.bits(5) == [1, 0, 1, 0, 0]


def test_end_margin_is_the_distance_to_the_nearer_end():
    step_pct = 100 * math.log(trim.STEP)
    assert trim.end_margin_pct(f0_mid_for(3, trim.LAW_POINTS)) == pytest.approx(3 * step_pct, abs=1e-6)
    assert trim.end_margin_pct(f0_mid_for(29, trim.LAW_POINTS)) == pytest.approx(2 * step_pct, abs=1e-6)
    assert trim.end_margin_pct(3.5e6) < 0


def test_wanted_code_is_not_rounded():
    assert trim.wanted_code(f0_mid_for(15.6, trim.LAW_POINTS)) == pytest.approx(15.6, abs=1e-6)
