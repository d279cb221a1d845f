import numpy as np
import pytest

from vitaltrack.bench import Board


class BandPass:
    """A session whose AC sweeps answer with a Q = 2 band-pass at a set f0."""

    def __init__(self, f0):
        self.f0, self.spans = f0, []

    def command(self, text):
        words = text.split()
        if words[:2] == ["ac", "dec"]:
            points, start, stop = int(words[2]), float(words[3]), float(words[4])
            self.frequency = np.logspace(np.log10(start), np.log10(stop), 1 + int(points * np.log10(stop / start)))
            self.spans.append((start, stop))
        return []

    def vector(self, name):
        ratio = self.frequency / self.f0
        gain = 1 / (1 + 2j * (ratio - 1 / ratio))
        return {"frequency": self.frequency, "outp": gain / 2, "outn": -gain / 2,
                "inp": np.full_like(gain, 0.5), "inn": np.full_like(gain, -0.5)}[name]


def picked(f0, model_f0=2e6):
    board = Board(BandPass(f0), 1.8)
    board.f0_mid = 1.0
    board.expected_hz = model_f0
    return board


def test_part_near_the_model_is_read_in_its_window():
    board = picked(2.1e6)
    f0, q, _ = board.response()
    assert f0 == pytest.approx(2.1e6, rel=2e-4)
    assert q == pytest.approx(2.0, rel=1e-3)
    assert board.session.spans == [(1e6, 4e6)]
    assert board.window_misses == 0


def test_part_far_from_the_model_is_read_again_wider():
    # the peak lies inside the first window, its lower edge at 0.94 MHz outside it
    board = picked(1.2e6)
    f0, _, _ = board.response()
    assert f0 == pytest.approx(1.2e6, rel=2e-4)
    assert board.session.spans == [(1e6, 4e6), (0.5e6, 8e6)]
    assert board.window_misses == 1


def test_part_outside_the_wide_window_is_refused():
    with pytest.raises(ValueError):
        picked(0.4e6).response()
