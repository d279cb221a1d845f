"""Settling time of a transient window against a known final value."""

import math

import numpy as np

REST_SPAN = 1e-6
REST_SHARE = 0.25  # of the band, the most that the window's last microsecond may move


def settle_us(time, values, final, band, start):
    """Microseconds after start from which values stay within band (a share of |final|) of final to
    the window's last sample; math.inf when the window does not end at rest in the band."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = time >= start
    time, values = time[inside], values[inside]
    width = band * abs(final)
    if len(values) == 0 or abs(values[-1] - final) > width:
        return math.inf

    # A tail still moving a quarter of the band a microsecond crosses the whole band within a few
    # microseconds, so it is passing through the band, not resting in it.
    before = np.interp(time[-1] - REST_SPAN, time, values)
    if abs(values[-1] - before) > REST_SHARE * width:
        return math.inf

    outside = np.nonzero(np.abs(values - final) > width)[0]
    if len(outside) == 0:
        return 0.0
    return (time[outside[-1] + 1] - start) * 1e6
