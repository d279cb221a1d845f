"""Settling against a known final value: the time into the band, a short window and a passing tail."""

import math

import numpy as np

from vitaltrack.settle import settle_us

STEP = 50e-9
FINAL = 0.8
TAU = 5e-6


def exponential(stop):
    time = np.arange(round(stop / STEP) + 1) * STEP
    return time, FINAL * (1 - np.exp(-time / TAU))


def test_exponential_settles_in_23us_in_a_long_window():
    time, values = exponential(40e-6)
    exact = TAU * math.log(100) * 1e6
    assert abs(settle_us(time, values, FINAL, 0.01, 0) - exact) <= STEP * 1e6
    assert abs(exact - 23.0) < 0.05


def test_exponential_is_refused_in_a_22us_window():
    time, values = exponential(22e-6)
    assert settle_us(time, values, FINAL, 0.01, 0) == math.inf


def test_time_counts_from_the_window_start():
    time, values = exponential(40e-6)
    shifted = settle_us(time + 10e-6, values, FINAL, 0.01, 10e-6)
    assert math.isclose(shifted, settle_us(time, values, FINAL, 0.01, 0), abs_tol=1e-9)


def test_tail_inside_the_band_but_still_sloping_is_refused():
    time = np.arange(round(20e-6 / STEP) + 1) * STEP
    values = FINAL * (0.90 + 0.005 * time / 1e-6)
    assert abs(values[-1] - FINAL) < 0.01 * FINAL
    assert settle_us(time, values, FINAL, 0.01, 0) == math.inf


def test_flat_signal_settles_at_once():
    time = np.arange(round(20e-6 / STEP) + 1) * STEP
    assert settle_us(time, np.full(len(time), FINAL), FINAL, 0.01, 0) == 0.0


def test_signal_resting_off_the_final_value_is_refused():
    time = np.arange(round(20e-6 / STEP) + 1) * STEP
    assert settle_us(time, np.full(len(time), 1.02 * FINAL), FINAL, 0.01, 0) == math.inf
