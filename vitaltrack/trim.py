"""The 5-bit trim law and the pick of a code from one f0 measurement at 27 C."""

import math

CODES = 32
MID_CODE = 16
MID_RATIO = 1.027
STEP = 1.022
TARGET_HZ = 2.00e6
PICK_TEMP = 27.0  # the trim is set once, at 27 C


def ratio(code):
    """k = V_T / V_S that the reference network gives at a code."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is not one of 0 to {CODES - 1}")
    return MID_RATIO * STEP ** (code - MID_CODE)


def wanted_code(f0_measured, code_measured=MID_CODE, target=TARGET_HZ):
    """The code, not rounded, that brings f0 to the target, taking f0 proportional to k."""
    if not (isinstance(f0_measured, (int, float)) and math.isfinite(f0_measured) and f0_measured > 0):
        raise ValueError(f"f0 of {f0_measured!r} is not a positive frequency")
    ratio(code_measured)
    return code_measured + math.log(target / f0_measured) / math.log(STEP)


def end_margin_pct(f0_measured, code_measured=MID_CODE, target=TARGET_HZ):
    """Distance in ln k, as a percentage, from the wanted ratio to the nearer end tap."""
    wanted = wanted_code(f0_measured, code_measured, target)
    return 100 * math.log(STEP) * min(wanted, CODES - 1 - wanted)


def pick(f0_measured, code_measured=MID_CODE, target=TARGET_HZ):
    """The code whose f0 is nearest the target, taking f0 proportional to k.

    Returns (code, clamped): clamped is True where the wanted code lies outside 0 to 31.
    """
    wanted = wanted_code(f0_measured, code_measured, target)
    code = round(wanted)
    clamped = not 0 <= code < CODES
    return min(max(code, 0), CODES - 1), clamped


def bits(code):
    """TRIM[4:0] as a list, bit 0 first."""
    ratio(code)
    return [(code >> bit) & 1 for bit in range(5)]
