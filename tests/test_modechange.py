"""The mode-change bench's own arithmetic: the pin schedule and the tone's amplitude a period."""

import math

import numpy as np
import pytest

from vitaltrack import modechange
from vitaltrack.bench import SWEEP, SWEEP_1MHZ, Board


def test_level_pwl_steps_once_with_a_10ns_edge():
    text = modechange.level_pwl(1.8, 0, 1, 25e-6)
    values = [float(word) for word in text.strip("[] ").split()]
    assert np.allclose(values, [0, 0, 25e-6, 0, 25e-6 + 10e-9, 1.8], rtol=1e-9, atol=0)


def test_amplitude_of_a_tone_that_doubles():
    time = np.arange(0, 10e-6, 1e-9)
    scale = np.where(time < 5e-6, 0.05, 0.10)
    signal = scale * np.sin(2 * math.pi * 2e6 * time + 0.3) + 0.4
    ends, values = modechange.amplitude(time, signal, 0, 10e-6)
    assert len(values) == 20
    assert np.allclose(values[:10], 0.05, rtol=1e-3)
    assert np.allclose(values[10:], 0.10, rtol=1e-3)
    assert math.isclose(ends[-1], 10e-6, rel_tol=1e-6)


class Recorder:
    def __init__(self):
        self.lines = []

    def command(self, text):
        self.lines.append(text)
        return []


def test_picked_part_is_swept_about_the_model_f0():
    board = Board(Recorder(), 1.8)
    board.f0_mid = 1.8e6
    board.set_code(20)
    centre = board.expected_hz
    assert centre == pytest.approx(1.8e6 * 1.022 ** 4, rel=0.03)
    assert board.span() == f"ac dec 100 {centre / 2:.6g} {centre * 2:.6g}"
    board.set_fsel(1)
    assert board.span() == f"ac dec 100 {centre / 4:.6g} {centre:.6g}"


def test_fsel_moves_the_sweep_and_refuses_other_levels():
    board = Board(Recorder(), 1.8)
    assert board.span() == SWEEP
    board.set_fsel(1)
    assert board.span() == SWEEP_1MHZ
    assert "alter vfsel dc = 1.8" in board.session.lines
    board.set_fsel(0)
    assert board.span() == SWEEP
    try:
        board.set_fsel(2)
    except ValueError:
        return
    raise AssertionError("FSEL 2 was taken")
