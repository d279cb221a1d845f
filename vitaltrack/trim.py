"""The 5-bit trim law and the production procedure that picks a code from one sweep at 27 C.

Usage: python -m vitaltrack.trim SWEEP.csv, for a sweep of V(OUT)/V(IN) taken at code 16.
"""

import csv
import math
import sys
from pathlib import Path

from . import model
from .response import f0_and_q

CODES = 32
MID_CODE = 16
MID_RATIO = 1.027
STEP = 1.022
TARGET_HZ = 2.00e6
PICK_TEMP = 27.0  # the trim is set once, at 27 C
HEADER = ("frequency_hz", "magnitude")

# Production sweeps are taken in the Q = 2 mode, which gives 1.94 to 2.04 over the corners and
# temperatures (trim bench on the drawn 24-half core), and 1.978 to 2.040 over 30 mismatch samples
# (trim bench, tt, 27 C, on 1be8037).
# The window leaves a factor of 1.25 either side of 2 for a coarse sweep and keeps a factor of 1.6
# from the Q = 1 and Q = 4 modes, so a sweep in either mode is refused.
Q_WINDOW = (1.6, 2.5)
Q_MODES = (1, 2, 4)

# The peak of V(OUT)/V(IN) is about 1.06 (+0.5 dB). A column in dB, read as a ratio, peaks at its
# figure in dB. One that stays positive down to both -3 dB edges peaks at 3 or more, above this
# window, one that peaks lower and stays positive reads Q above 4, and one with negative values is
# refused as the file is read.
PEAK_WINDOW_DB = 9.0

# The law's error term at code 16 and 27 C against f0 there: at the slow and fast corners, the
# value that makes the law give the trim bench's f0 at the picked code and at its two neighbours
# from f0 at code 16 (CI run on 74ae8b2, drawn core; the law then meets all three codes within
# 0.015 % there, and at tt within 0.01 %). It is about twice the step's own large-signal error that
# the model bench reads (1.17 % and 0.80 %), which alone left the law 0.4 % off at both corners and
# the fast part a code from its nearer one. Between the two it is taken on the straight line in
# ln f0, held at the nearer end outside them.
LAW_POINTS = ((1.622056e6, 0.02282), (2.551211e6, 0.01541))


def miss(f0, target=TARGET_HZ):
    """How far f0 lies from the target, in ln f."""
    return abs(math.log(f0 / target))


def ratio(code):
    """k = V_T / V_S that the reference network gives at a code."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is not one of 0 to {CODES - 1}")
    return _ratio(code)


def _ratio(code):
    return MID_RATIO * STEP ** (code - MID_CODE)


def _checked_f0(f0):
    if not (isinstance(f0, (int, float)) and math.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 of {f0!r} is not a positive frequency")
    return float(f0)


def step_error_at_mid(f0_mid, points=LAW_POINTS):
    """The step's error at code 16 for a part whose f0 at code 16 is f0_mid."""
    (f0_low, error_low), (f0_high, error_high) = points
    share = math.log(_checked_f0(f0_mid) / f0_low) / math.log(f0_high / f0_low)
    share = min(max(share, 0.0), 1.0)
    return error_low + share * (error_high - error_low)


def f0_law(code, f0_mid, points=LAW_POINTS):
    """The model's f0 at a code, not necessarily whole, for a part with f0_mid at code 16."""
    return model.f0_at_code(f0_mid, _ratio(MID_CODE), _ratio(code), step_error_at_mid(f0_mid, points))


def wanted_code(f0_mid, points=LAW_POINTS, target=TARGET_HZ):
    """The code, not rounded, at which the law gives the target: bisection, since f0 rises with code."""
    _checked_f0(f0_mid)
    low, high = -40.0, CODES + 40.0
    if not f0_law(low, f0_mid, points) < target < f0_law(high, f0_mid, points):
        raise ValueError(f"f0 of {f0_mid / 1e6:.4f} MHz at code {MID_CODE} is far outside the trim range")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if f0_law(middle, f0_mid, points) < target else (low, middle)
    return (low + high) / 2


def end_margin_pct(f0_mid, points=LAW_POINTS, target=TARGET_HZ):
    """Distance in ln k, as a percentage, from the wanted ratio to the nearer end tap."""
    wanted = wanted_code(f0_mid, points, target)
    return 100 * math.log(STEP) * min(wanted, CODES - 1 - wanted)


def pick(f0_mid, points=LAW_POINTS, target=TARGET_HZ):
    """The code whose f0 by the law is nearest the target, for f0_mid measured at code 16.

    Returns (code, clamped): clamped is True where the wanted code lies outside 0 to 31.
    """
    wanted = wanted_code(f0_mid, points, target)
    clamped = not -0.5 <= wanted <= CODES - 0.5
    if clamped:
        return (0 if wanted < 0 else CODES - 1), True
    candidates = {min(max(math.floor(wanted), 0), CODES - 1), min(max(math.ceil(wanted), 0), CODES - 1)}
    code = min(candidates, key=lambda c: miss(f0_law(c, f0_mid, points), target))
    return code, False


def bits(code):
    """TRIM[4:0] as a list, bit 0 first."""
    ratio(code)
    return [(code >> bit) & 1 for bit in range(5)]


# SWEEP FILE

def read_sweep(path):
    """(frequency, magnitude) of a sweep file; anything but the documented format is refused."""
    try:
        text = Path(path).read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from error
    if not text.strip():
        raise ValueError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the record ends in the middle of a row (no final line end)")
    # comments go before the CSV reader, so that a quote in one cannot swallow rows
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: the file holds only comments")
    number, header = lines[0]
    if tuple(field.strip() for field in header.split(",")) != HEADER:
        raise ValueError(f"{path}, line {number}: the header must be '{','.join(HEADER)}'")
    frequency, magnitude = [], []
    for place, (number, line) in enumerate(lines[1:], 2):
        row = next(csv.reader([line]))
        if len(row) < 2 and place == len(lines):
            raise ValueError(f"{path}, line {number}: the record ends in the middle of a row")
        if len(row) != 2:
            raise ValueError(f"{path}, line {number}: {len(row)} field(s) where two are wanted")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{line}' is not two numbers") from None
        if len(frequency) > 1 and (values[0] - frequency[-1]) * (frequency[-1] - frequency[-2]) <= 0:
            raise ValueError(f"{path}, line {number}: the frequency must rise or fall through the whole file")
        if values[1] < 0:
            raise ValueError(f"{path}, line {number}: the magnitude {row[1].strip()} is negative, so the column "
                             "is not V(OUT)/V(IN) as a ratio (a magnitude in dB?)")
        frequency.append(values[0])
        magnitude.append(values[1])
    if not frequency:
        raise ValueError(f"{path}: the file holds no data")
    return frequency, magnitude


def check_shape(q, peak):
    """Refuses a Q or a peak gain that no part gives in the Q = 2 mode."""
    peak_db = 20 * math.log10(peak)
    if abs(peak_db) > PEAK_WINDOW_DB:
        raise ValueError(f"the peak of {peak:.4g} ({peak_db:+.1f} dB) lies beyond +-{PEAK_WINDOW_DB:g} dB, "
                         "where the part gives about 1 (0 dB), so the column is not V(OUT)/V(IN) as a ratio "
                         "(a magnitude in dB?)")
    low, high = Q_WINDOW
    if not low <= q <= high:
        mode = min(Q_MODES, key=lambda each: abs(math.log(q / each)))
        if mode != 2:
            raise ValueError(f"Q of {q:.3f} lies outside {low:g} to {high:g} and reads as a sweep in the Q = {mode} "
                             "mode, where the production sweep is taken in the Q = 2 mode")
        raise ValueError(f"Q of {q:.3f} lies outside {low:g} to {high:g}, which no part gives in the Q = 2 mode")


def procedure(path):
    """The production step: (f0 at code 16, code, clamped) from a sweep file."""
    frequency, magnitude = read_sweep(path)
    try:
        f0_mid, q, peak = f0_and_q(frequency, magnitude)
        check_shape(q, peak)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return (f0_mid, *pick(f0_mid))


def write_sweep(path, frequency, magnitude):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows((f"{f:.9g}", f"{m:.9g}") for f, m in zip(frequency, magnitude))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python -m vitaltrack.trim SWEEP.csv")
    try:
        f0_mid, code, clamped = procedure(sys.argv[1])
    except ValueError as error:
        sys.exit(f"trim: {error}")
    print(f"f0 at code {MID_CODE}: {f0_mid / 1e6:.4f} MHz")
    print(f"code: {code} (TRIM[4:0] = {code:05b})")
    if clamped:
        sys.exit("trim: the part needs a code beyond the trim range; it cannot reach 2.00 MHz")


if __name__ == "__main__":
    main()
