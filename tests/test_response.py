import numpy as np
import pytest

from vitaltrack.response import f0_and_q


def band_pass(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return np.abs(gain * (s / q) / (s * s + s / q + 1))


SWEEP = np.logspace(5, 8, 301)


@pytest.mark.parametrize("f0, q", [(2.0e6, 2.0), (1.7e6, 1.8), (2.6e6, 4.0)])
def test_known_response(f0, q):
    found_f0, found_q, peak = f0_and_q(SWEEP, band_pass(SWEEP, f0, q, 0.8))
    assert found_f0 == pytest.approx(f0, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)
    assert peak == pytest.approx(0.8, rel=2e-3)


def test_order_does_not_matter():
    magnitude = band_pass(SWEEP, 2.1e6, 2.2)
    assert f0_and_q(SWEEP, magnitude) == pytest.approx(f0_and_q(SWEEP[::-1], magnitude[::-1]))
    shuffled = np.random.default_rng(7).permutation(len(SWEEP))
    assert f0_and_q(SWEEP[shuffled], magnitude[shuffled]) == pytest.approx(f0_and_q(SWEEP, magnitude))


def test_complex_input_is_taken_by_magnitude():
    s = 1j * SWEEP / 2e6
    response = (s / 2) / (s * s + s / 2 + 1)
    assert f0_and_q(SWEEP, response)[0] == pytest.approx(2e6, rel=2e-3)


@pytest.mark.parametrize("cut", [slice(0, 140), slice(160, None)])
def test_truncated_sweep_is_refused(cut):
    with pytest.raises(ValueError):
        f0_and_q(SWEEP[cut], band_pass(SWEEP, 2e6, 2)[cut])


def test_garbled_input_is_refused():
    magnitude = band_pass(SWEEP, 2e6, 2)
    broken = magnitude.copy()
    broken[150] = np.nan
    for frequency, values in [(SWEEP, broken), (SWEEP[:-1], magnitude), (SWEEP[:10], magnitude[:10]),
                              (-SWEEP, magnitude), (np.r_[SWEEP[:1], SWEEP[:-1]], magnitude)]:
        with pytest.raises(ValueError):
            f0_and_q(frequency, values)
    with pytest.raises(ValueError):
        f0_and_q([], [])
