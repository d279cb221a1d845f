import math

import numpy as np
import pytest

from vitaltrack.loopgain import margin, reduced, return_ratio, wrapped

SWEEP = np.logspace(0, 9, 91)  # 1 Hz to 1 GHz, ten points a decade


def poles(frequency, gain, *corners):
    s = 1j * np.asarray(frequency)
    loop = gain * np.ones_like(s)
    for corner in corners:
        loop = loop / (1 + s / corner)
    return loop


def hand_margin(gain, *corners):
    """Crossover and margin of an all-pole loop by bisection on its magnitude."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / corner) for corner in corners)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return low, 180 - sum(math.degrees(math.atan(low / corner)) for corner in corners)


# MARGINS OF KNOWN LOOPS

def test_two_pole_loop_by_hand():
    # |T| = 1 where u + u^2 = 1 with u = (f / 1 MHz)^2, below 100 Hz's pole by four decades
    crossover = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(crossover / 100) + math.atan(crossover / 1e6))
    found = margin(SWEEP, poles(SWEEP, 1e4, 100, 1e6))
    assert found.pm_deg == pytest.approx(expected, abs=1.0)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.crossings == 1


def test_three_pole_stable_loop():
    crossover, expected = hand_margin(1e4, 100, 1e6, 10e6)
    found = margin(SWEEP, poles(SWEEP, 1e4, 100, 1e6, 10e6))
    assert 0 < expected < 90
    assert found.pm_deg == pytest.approx(expected, abs=1.0)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)


def test_three_pole_unstable_loop_is_negative():
    # three poles at 100 kHz and a gain of 100: the phase passes -180 deg well above unity gain
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1)))
    found = margin(SWEEP, poles(SWEEP, 100, 1e5, 1e5, 1e5))
    assert expected < -50
    assert found.pm_deg == pytest.approx(expected, abs=1.0)


def test_negative_return_ratio_at_dc():
    # an open-loop pole in the right half-plane: T(0) = -A, stable through one encirclement of -1
    s = 1j * SWEEP
    loop = -1e3 / (1 - s / 1e3) / (1 + s / 1e7)
    crossover = 1e6  # |T| = 1 near A times the pole, far below 10 MHz
    found = margin(SWEEP, loop)
    expected = math.degrees(math.atan(found.crossover_hz / 1e3) - math.atan(found.crossover_hz / 1e7))
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.pm_deg == pytest.approx(expected, abs=1.0)


def test_margin_does_not_depend_on_the_phase_branch():
    loop = poles(SWEEP, 1e4, 100, 1e6)
    assert margin(SWEEP, loop * np.exp(2j * math.pi)).pm_deg == pytest.approx(margin(SWEEP, loop).pm_deg)
    assert wrapped(424.26) == pytest.approx(64.26)
    assert wrapped(350.0) == pytest.approx(-10.0)
    assert wrapped(-180.0) == pytest.approx(180.0)


def test_least_margin_of_several_crossings():
    # the gain falls through unity, rises through it and falls again; the middle crossing has the least margin
    log_gain = np.interp(np.log10(SWEEP), [0, 0.1, 3, 4, 5, 6, 9], np.log([10, 10, 0.5, 0.5, 2, 2, 0.01]))
    phase = np.interp(np.log10(SWEEP), [0, 3, 5, 6, 9], [0, -90, -150, -110, -120])
    found = margin(SWEEP, np.exp(log_gain + 1j * np.radians(phase)))
    assert found.crossings == 3
    rising = 10 ** 4.5  # where the rising gain passes 1
    assert found.crossover_hz == pytest.approx(rising, rel=0.02)
    assert found.pm_deg == pytest.approx(180 + np.interp(math.log10(rising), [3, 5], [-90, -150]), abs=1.0)


# REFUSED SWEEPS

def test_two_pole_loop_swept_from_above_its_first_pole():
    # swept from 1 kHz, ten times its 100 Hz pole: its margin within a degree, or refused
    late = SWEEP[SWEEP >= 1e3]
    crossover = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(crossover / 100) + math.atan(crossover / 1e6))
    try:
        found = margin(late, poles(late, 1e4, 100, 1e6))
    except ValueError as error:
        assert "above the dominant pole" in str(error)
    else:
        assert found.pm_deg == pytest.approx(expected, abs=1.0)


def test_sweep_starting_near_the_negative_axis_is_refused():
    late = SWEEP[SWEEP >= 1e5]
    with pytest.raises(ValueError, match="above the dominant pole"):
        margin(late, poles(late, 1e6, 100, 1e3, 1e8))


def test_sweep_ending_above_unity_is_refused():
    early = SWEEP[SWEEP <= 1e5]
    with pytest.raises(ValueError, match="sweep's end"):
        margin(early, poles(early, 1e4, 100, 1e6))


def test_loop_below_unity_is_refused():
    with pytest.raises(ValueError, match="never crosses unity"):
        margin(SWEEP, poles(SWEEP, 0.5, 100))


# RETURN RATIO FROM THE PORTS

def test_return_ratio_of_a_transconductor_loop():
    # a transconductor driven from the load's node into its own output impedance Z1; the load is Z2
    s = 1j * 2 * math.pi * SWEEP
    z1, z2, gm = 1e5 / (1 + s * 1e5 * 1e-12), 1e6 / (1 + s * 1e6 * 2e-12), 1e-3
    impedance = np.empty((len(SWEEP), 2, 2), dtype=complex)
    impedance[:, 0, 0], impedance[:, 0, 1] = z1 + z2 + gm * z1 * z2, -z1
    impedance[:, 1, 0], impedance[:, 1, 1] = -z1 * (1 + gm * z2), z1
    assert np.allclose(return_ratio(impedance), gm * z1 * z2 / (z1 + z2), rtol=1e-9)


def test_reduction_with_a_shorted_port():
    generator = np.random.default_rng(3)
    matrix = generator.normal(size=(4, 3, 3)) + 1j * generator.normal(size=(4, 3, 3)) + 5 * np.eye(3)
    expected = np.linalg.inv(np.linalg.inv(matrix)[:, :2, :2])
    assert np.allclose(reduced(matrix, [0, 1], [2]), expected)
    assert np.allclose(reduced(matrix, [0, 1], []), matrix[:, :2, :2])
