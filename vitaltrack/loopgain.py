"""Return ratio of a loop broken at one point, and its phase margin, from a sweep of the network's ports."""

import math
from dataclasses import dataclass

import numpy as np

# Below the dominant pole the return ratio is real and its gain flat. A first point further than
# this from the real axis, or a gain already falling faster than this, lies near or above that pole,
# where the phase reference is not known (a single pole gives 30 deg and a slope of 0.25 at 0.58
# times its frequency).
REFERENCE_TOLERANCE_DEG = 30.0
REFERENCE_SLOPE = 0.25
MIN_POINTS = 20


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    pm_deg: float
    dc_gain_db: float
    crossings: int


def reduced(impedance, kept, shorted):
    """Open-circuit impedances of the kept ports with the shorted ports closed; the other ports are
    left open. impedance has the shape (points, ports, ports)."""
    impedance = np.asarray(impedance, dtype=complex)
    kept, shorted = list(kept), list(shorted)
    z_kk = impedance[:, kept][:, :, kept]
    if not shorted:
        return z_kk
    z_ks = impedance[:, kept][:, :, shorted]
    z_sk = impedance[:, shorted][:, :, kept]
    z_ss = impedance[:, shorted][:, :, shorted]
    return z_kk - z_ks @ np.linalg.solve(z_ss, z_sk)


def return_ratio(impedance):
    """Middlebrook's return ratio from the two-port at a break.

    Port 1 lies in series from the driver's output to the load's input (plus terminal at the load),
    port 2 from the driver's output to ground. The voltage ratio takes port 2 open and the current
    ratio takes port 1 shorted.
    """
    z = np.asarray(impedance, dtype=complex)
    y = np.linalg.inv(z)
    voltage_ratio = -z[:, 1, 0] / (z[:, 0, 0] + z[:, 1, 0])
    current_ratio = (y[:, 1, 1] - y[:, 0, 1]) / y[:, 0, 1]
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def wrapped(degrees):
    """An angle in (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def _around(x, y, index):
    """The four points about the interval from index to index + 1, fewer at the sweep's ends; x
    is taken from the interval's start, which keeps the cubic well conditioned."""
    window = slice(max(index - 1, 0), min(index + 3, len(x)))
    return x[window] - x[index], y[window]


def _crossing(log_f, log_gain, index):
    """log f where the gain passes unity between two points, on a cubic through the four points about
    them. A straight line between points a tenth of a decade apart can miss the margin by 0.3 deg."""
    x, y = _around(log_f, log_gain, index)
    width = log_f[index + 1] - log_f[index]
    share = log_gain[index] / (log_gain[index] - log_gain[index + 1])
    roots = [root.real for root in np.roots(np.polyfit(x, y, min(3, len(x) - 1)))
             if abs(root.imag) < 1e-9 and 0 <= root.real <= width]
    if not roots:
        return log_f[index] + share * width
    return log_f[index] + min(roots, key=lambda root: abs(root - share * width))


def margin(frequency, loop):
    """Phase margin at the unity crossing that sets stability.

    The phase is unwrapped from the first point, which must lie below the dominant pole, where the
    return ratio is real. Each margin is 180 deg plus the phase at a unity crossing, wrapped into
    (-180, 180], so that the branch the phase starts on cannot move it. Where the gain crosses unity
    more than once the least margin is taken. A sweep that starts above the dominant pole, never
    crosses unity or ends above it is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < MIN_POINTS:
        raise ValueError(f"a loop sweep needs at least {MIN_POINTS} points of frequency and gain alike")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))) or np.any(np.diff(frequency) <= 0):
        raise ValueError("a loop sweep must rise in frequency and hold finite values")
    gain = np.abs(loop)
    first = math.degrees(np.angle(loop[0]))
    slope = math.log(gain[1] / gain[0]) / math.log(frequency[1] / frequency[0])
    if min(abs(first), 180.0 - abs(first)) > REFERENCE_TOLERANCE_DEG or abs(slope) > REFERENCE_SLOPE:
        raise ValueError(f"the loop's phase at {frequency[0]:.3g} Hz is {first:.1f} deg and its gain falls "
                         f"{-slope:.2f} decades a decade, so the sweep starts above the dominant pole "
                         "and the phase reference is not known")
    if gain[0] <= 1:
        raise ValueError(f"the loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, so it never crosses unity")
    if gain[-1] >= 1:
        raise ValueError(f"the loop gain is still {gain[-1]:.3g} at {frequency[-1]:.3g} Hz, the sweep's end")
    phase = first + np.degrees(np.unwrap(np.angle(loop)) - np.angle(loop[0]))
    log_f, log_gain = np.log(frequency), np.log(gain)
    found = []
    above = log_gain > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        log_crossover = _crossing(log_f, log_gain, index)
        x, y = _around(log_f, phase, index)
        at_crossing = np.polyval(np.polyfit(x, y, min(3, len(x) - 1)), log_crossover - log_f[index])
        found.append((wrapped(180.0 + float(at_crossing)), math.exp(log_crossover)))
    pm_deg, crossover_hz = min(found)
    return Margin(crossover_hz, pm_deg, 20 * math.log10(gain[0]), len(found))
