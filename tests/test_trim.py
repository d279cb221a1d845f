import numpy as np
import pytest

from vitaltrack import trim
from vitaltrack.response import f0_and_q

SWEEP = np.logspace(5.5, 7.5, 241)


def response_at_code_16(right_code):
    """A part whose f0 is exactly 2.00 MHz at right_code, swept at code 16."""
    f0 = trim.TARGET_HZ * trim.ratio(16) / trim.ratio(right_code)
    s = 1j * SWEEP / f0
    return np.abs((s / 2) / (s * s + s / 2 + 1))


def test_law_end_points():
    assert trim.ratio(16) == pytest.approx(1.027)
    assert trim.ratio(0) == pytest.approx(0.7253, abs=1e-3)
    assert trim.ratio(31) == pytest.approx(1.4234, abs=1e-3)
    assert trim.ratio(17) / trim.ratio(16) == pytest.approx(1.022)


@pytest.mark.parametrize("right_code", [0, 1, 2, 15, 16, 17, 29, 30, 31])
def test_pick_finds_the_known_code(right_code):
    f0, _, _ = f0_and_q(SWEEP, response_at_code_16(right_code))
    assert trim.pick(f0) == (right_code, False)


def test_direction():
    assert trim.pick(1.9e6)[0] > 16
    assert trim.pick(2.1e6)[0] < 16
    assert trim.pick(2.0e6 / 1.022 ** 3, code_measured=10) == (13, False)


def test_same_code_from_either_sweep_order():
    magnitude = response_at_code_16(23)
    assert trim.pick(f0_and_q(SWEEP, magnitude)[0]) == trim.pick(f0_and_q(SWEEP[::-1], magnitude[::-1])[0])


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
    step_pct = 100 * np.log(trim.STEP)
    at_code = lambda code: trim.TARGET_HZ * trim.ratio(16) / trim.ratio(code)  # noqa: E731
    assert trim.end_margin_pct(at_code(3)) == pytest.approx(3 * step_pct)
    assert trim.end_margin_pct(at_code(29)) == pytest.approx(2 * step_pct)
    assert trim.end_margin_pct(at_code(16)) == pytest.approx(15 * step_pct)
    assert trim.end_margin_pct(at_code(2) * trim.STEP ** 4) < 0


def test_wanted_code_is_not_rounded():
    assert trim.wanted_code(trim.TARGET_HZ * trim.STEP ** 0.4) == pytest.approx(15.6)
