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


@pytest.mark.parametrize("code", KNOWN_CODES)
def test_procedure_finds_the_known_code(code):
    f0_mid, picked, clamped = trim.procedure(CASES / f"law_code{code:02d}.csv")
    assert (picked, clamped) == (code, False)


@pytest.mark.parametrize("code", [0, 1, 30, 31])
def test_known_codes_need_the_law(code):
    f0_mid = trim.procedure(CASES / f"law_code{code:02d}.csv")[0]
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
    ("decibels_positive.csv", r"peak of 20 .* not V\(OUT\)/V\(IN\) as a ratio"),
    ("decibels_narrow.csv", r"peak of 10\.24 .* in dB"),
    ("decibels_negative.csv", r"line 4: the magnitude -15\.27\d* is negative"),
    ("mode_q1.csv", r"Q of 1\.00\d .* Q = 1 mode"),
    ("mode_q4.csv", r"Q of 3\.99\d .* Q = 4 mode"),
])
def test_bad_records_are_refused(name, message):
    with pytest.raises(ValueError, match=message):
        trim.procedure(CASES / name)


def test_refused_record_exits_non_zero(monkeypatch):
    monkeypatch.setattr("sys.argv", ["trim", str(CASES / "decibels_positive.csv")])
    with pytest.raises(SystemExit) as exit_info:
        trim.main()
    assert "in dB" in str(exit_info.value.code)


def test_typical_part_is_taken():
    f0_mid, code, clamped = trim.procedure(CASES / "typical_part.csv")
    assert f0_mid == pytest.approx(1.985e6, rel=1e-3)
    assert (code, clamped) == (16, False)


@pytest.mark.parametrize("q, peak_db", [(1.61, 0.0), (2.49, 0.0), (2.0, 8.9), (2.0, -8.9), (2.02, 0.5)])
def test_shapes_of_the_q2_mode_are_taken(q, peak_db):
    trim.check_shape(q, 10 ** (peak_db / 20))


@pytest.mark.parametrize("q, peak_db, message", [
    (1.59, 0.0, "outside 1.6 to 2.5"),
    (2.51, 0.0, "no part gives"),
    (1.0, 0.0, "Q = 1 mode"),
    (4.0, 0.0, "Q = 4 mode"),
    (2.0, 9.1, r"\+9\.1 dB"),
    (2.0, -9.1, r"-9\.1 dB"),
])
def test_shapes_no_part_gives_are_refused(q, peak_db, message):
    with pytest.raises(ValueError, match=message):
        trim.check_shape(q, 10 ** (peak_db / 20))


def test_direction_and_step():
    assert trim.pick(1.9e6)[0] > 16
    assert trim.pick(2.1e6)[0] < 16
    # three steps low at code 16 is code 19, not 17 (half the step) nor 22 (twice it)
    assert trim.pick(f0_mid_for(19, trim.LAW_POINTS)) == (19, False)


def test_slow_part_takes_the_nearer_code():
    # trim bench at slow, 27 C, drawn core (CI run on 74ae8b2): f0 1.622056 MHz at code 16, and at
    # codes 25, 26 and 27 1.959322, 2.001013 and 2.043526 MHz, so code 26 is the nearer
    assert trim.f0_law(25, 1.622056e6) == pytest.approx(1.959322e6, rel=1e-3)
    assert trim.f0_law(26, 1.622056e6) == pytest.approx(2.001013e6, rel=1e-3)
    assert trim.f0_law(27, 1.622056e6) == pytest.approx(2.043526e6, rel=1e-3)
    assert trim.pick(1.622056e6) == (26, False)


def test_fast_part_takes_the_nearer_code():
    # the same run at fast: f0 2.551211 MHz at code 16, and at codes 4 and 5 1.984062 and 2.026005
    # MHz, so code 4 is the nearer (-0.80 % against +1.30 %); the step's error alone took 5
    assert trim.f0_law(4, 2.551211e6) == pytest.approx(1.984062e6, rel=1e-3)
    assert trim.f0_law(5, 2.551211e6) == pytest.approx(2.026005e6, rel=1e-3)
    assert trim.pick(2.551211e6) == (4, False)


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
