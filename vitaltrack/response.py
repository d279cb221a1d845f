"""Centre frequency and Q of a band-pass response from an AC sweep."""

import numpy as np

HALF_POWER = 1 / np.sqrt(2)
MIN_POINTS = 20


def _checked(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise ValueError("frequency and magnitude must be 1-D arrays of one length")
    if len(frequency) < MIN_POINTS:
        raise ValueError(f"a sweep needs at least {MIN_POINTS} points, got {len(frequency)}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise ValueError("frequencies and magnitudes must be positive")
    order = np.argsort(frequency)
    frequency, magnitude = frequency[order], magnitude[order]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep repeats a frequency")
    return frequency, magnitude


def _crossing(log_f, magnitude, level, indices):
    """log f where the magnitude first falls through level, walking away from the peak."""
    for this, that in zip(indices[:-1], indices[1:]):
        if magnitude[this] >= level > magnitude[that]:
            share = (magnitude[this] - level) / (magnitude[this] - magnitude[that])
            return log_f[this] + share * (log_f[that] - log_f[this])
    raise ValueError("the sweep ends before the response falls 3 dB below its peak")


def f0_and_q(frequency, magnitude):
    """(f0, Q, peak gain): f0 is the geometric mean of the -3 dB edges and Q is f0 over their distance.

    Order does not matter. A sweep that does not hold the peak and both -3 dB edges is refused.
    """
    frequency, magnitude = _checked(frequency, magnitude)
    log_f = np.log(frequency)
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise ValueError("the peak lies at an end of the sweep")
    # parabola through the three points around the peak, in log f
    y0, y1, y2 = np.log(magnitude[top - 1:top + 2])
    x0, x1, x2 = log_f[top - 1:top + 2]
    bend = (y0 - 2 * y1 + y2)
    offset = 0.5 * (y0 - y2) / bend if bend < 0 else 0.0
    peak = float(np.exp(y1 - 0.25 * (y0 - y2) * offset))
    level = peak * HALF_POWER
    low = _crossing(log_f, magnitude, level, list(range(top, -1, -1)))
    high = _crossing(log_f, magnitude, level, list(range(top, len(magnitude))))
    lower, upper = np.exp(low), np.exp(high)
    f0 = float(np.sqrt(lower * upper))
    return f0, float(f0 / (upper - lower)), peak
