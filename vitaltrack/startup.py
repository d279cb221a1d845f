"""Start-up bench: Vg and the filter OTAs' tail vgf settling from power-up and a one-code step while
running, from Vg at VDD, and at the wake from power-down with the bias source left on and turned off,
both after a brief power-down and from the power-down operating point, at code 16 and at the code that
the production pick ships, in one ngspice session. Each window is judged against the operating point
at the code that it ends at, with PD low and the bias on."""

import math
import os
import sys

import numpy as np

from . import trim
from .bench import ROOT, Run, deck_text, write_deck
from .ngspice import SimulationError
from .settle import settle_us

DECK = ROOT / "benches/startup.sp"
STEP = 50e-9  # no tone runs, so this resolves every settling time to 50 ns
# The solver's longest step. Against 50 ns it moves no settling time by more than one grid step
# (slow and fast, -40 and 125 C) and saves a quarter of the bench's time.
MAX_STEP = 100e-9
RAMP = 5e-6  # the supply's rise in a start from 0
WINDOW = 22e-6  # the rows' 20 us, then 2 us at rest in the band
WAKE_AT = 10e-6
# A wake from the power-down operating point, where every node has settled to its leakage, as
# after a power-down of any length. The transient starts at rest, so PD can fall at once.
ASLEEP_WAKE_AT = 1e-6
BIAS = 10e-6
BAND = 0.01
LOCK_TOLERANCE = 0.01
NEVER = 1000.0  # printed for a window that does not settle or ends with the loop stuck
JUDGED = ("xdut.vg", "xdut.xip.vgf")
SAVED = (*JUDGED, "xdut.xip.op", "xdut.xip.on", "xdut.xip.tp", "xdut.xip.tn")


class Start:
    """One transient: how it starts, its pins and the windows it judges, each as (name, from, to,
    code at its end)."""

    def __init__(self, name, code, stop, windows, from_vdd=False, step_from=None, wake=False, bias_off=False,
                 asleep=False):
        self.name, self.code, self.stop, self.windows = name, code, stop, windows
        self.from_vdd, self.wake, self.bias_off, self.asleep = from_vdd, wake, bias_off, asleep
        self.step_from = step_from  # (code before, time of the step to code), if the code steps
        self.wake_at = ASLEEP_WAKE_AT if asleep else WAKE_AT
        self.powered = from_vdd or asleep  # rails and pins at their levels from t = 0


WAKES = ("wake_bias_on", "wake_bias_off", "asleep_bias_on", "asleep_bias_off")


def wake(name, code, bias_off=False, asleep=False):
    """A start whose one window runs from PD's fall, after a brief power-down or from power-down's
    operating point."""
    at = ASLEEP_WAKE_AT if asleep else WAKE_AT
    return Start(name, code, at + WINDOW, [("wake", at, at + WINDOW, code)], wake=True, bias_off=bias_off,
                 asleep=asleep)


def starts(code):
    below = abs(code - 1)
    return [
        Start("powerup", code, 2 * WINDOW, [("powerup", 0, WINDOW, below), ("code", WINDOW, 2 * WINDOW, code)],
              step_from=(below, WINDOW)),
        wake("wake_bias_on", code),
        wake("wake_bias_off", code, bias_off=True),
        wake("asleep_bias_on", code, asleep=True),
        wake("asleep_bias_off", code, bias_off=True, asleep=True),
        Start("high", code, WINDOW, [("high", 0, WINDOW, code)], from_vdd=True),
    ]


# SOURCES

def pwl(points):
    return "[ " + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + " ]"


def rising(powered, level, changes=()):
    """A rail or pin that starts at 0 and holds its level from the end of the supply's ramp (or holds
    it from t = 0 when VDD is present from the start), then takes each (time, level, edge)."""
    points = [(0, level)] if powered else [(0, 0), (RAMP, level)]
    for at, after, edge in changes:
        points += [(at, points[-1][1]), (at + edge, after)]
    return pwl(points)


def set_sources(session, vdd, start, qsel, fsel):
    """The start's rails, pins and bias current, as benches/board.inc builds them from its parameters."""
    levels = {"vvdd": vdd, "vbias_rail": vdd, "vfsel": fsel * vdd}
    for bit in (0, 1):
        levels[f"vqsel{bit}"] = ((qsel >> bit) & 1) * vdd
    for name, level in levels.items():
        session.command(f"alter @{name}[pwl] = {rising(start.powered, level)}")

    before, at = start.step_from or (start.code, None)
    for bit, (old, new) in enumerate(zip(trim.bits(before), trim.bits(start.code))):
        step = [(at, new * vdd, 2e-9)] if at is not None else []
        session.command(f"alter @vtrim{bit}[pwl] = {rising(start.powered, old * vdd, step)}")

    wake_at = start.wake_at
    pd = rising(start.powered, vdd, [(wake_at, 0, 10e-9)]) if start.wake else rising(start.powered, 0)
    session.command(f"alter @vpd[pwl] = {pd}")
    bias = [(0, 0), (wake_at, 0), (wake_at + 100e-9, BIAS)] if start.bias_off else [(0, BIAS), (1, BIAS)]
    session.command(f"alter @iibias[pwl] = {pwl(bias)}")


# JUDGING

def lock_ratio(level):
    return (level["xdut.xip.op"] - level["xdut.xip.on"]) / (level["xdut.xip.tp"] - level["xdut.xip.tn"])


def operating_point(board, code):
    """Vg and vgf at the code, with PD low and the bias on. An operating point can land on a wrong
    solution, so one off its lock is refused."""
    board.set_code(code)
    board.session.command("op")
    level = {node: float(board.session.vector(node).real[0]) for node in SAVED}
    ratio = lock_ratio(level)
    if abs(ratio - 1) > LOCK_TOLERANCE:
        raise ValueError(f"the operating point at code {code} locks at {ratio:.5f}, over 1 % off 1")
    return {node: level[node] for node in JUDGED}


def judge(time, vector, window, finals):
    """(settling time in us, lock at the window's last sample, stuck) of one window."""
    _, begin, end, code = window
    grid = begin + STEP * np.arange(round((end - begin) / STEP))
    wave = {node: np.interp(grid, time, vector[node]) for node in SAVED}
    settle = max(settle_us(grid, wave[node], finals[code][node], BAND, begin) for node in JUDGED)
    lock = lock_ratio({node: wave[node][-1] for node in SAVED})
    stuck = abs(lock - 1) > LOCK_TOLERANCE
    return (NEVER if stuck or math.isinf(settle) else settle), lock, stuck


def run_start(session, vdd, start, qsel, fsel, finals):
    set_sources(session, vdd, start, qsel, fsel)
    analysis = f"tran {STEP:.3g} {start.stop:.6g} 0 {MAX_STEP:.3g}"
    session.command(analysis if start.asleep else analysis + " uic")
    time = session.vector("time").real
    vector = {node: session.vector(node).real for node in SAVED}
    return {window[0]: judge(time, vector, window, finals) for window in start.windows}


def report(code, found):
    powerup, step, high = found["powerup"]["powerup"], found["powerup"]["code"], found["high"]["high"]
    wakes = [found[name]["wake"] for name in WAKES]
    stuck = any(result[2] for result in (powerup, step, high, *wakes))
    print(f"code = {code}")
    print(f"settle_powerup_us = {powerup[0]:.2f}")
    print(f"lock_powerup = {powerup[1]:.6f}")
    print(f"settle_code_us = {step[0]:.2f}")
    print(f"lock_ratio = {step[1]:.6f}")
    print(f"settle_high_us = {high[0]:.2f}")
    print(f"lock_ratio = {high[1]:.6f}")
    for name, wake in zip(WAKES, wakes):
        print(f"settle_{name}_us = {wake[0]:.2f}")
        print(f"lock_ratio = {wake[1]:.6f}")
    print(f"wake_us = {max(wake[0] for wake in wakes):.2f}")
    print(f"stuck_runs = {int(stuck)}")
    print(f"settle_us = {max(powerup[0], step[0], high[0]):.2f}", flush=True)


def main():
    run = Run("startup bench")
    board = run.board()
    session = board.session
    # the mode matrix sets QSEL and FSEL from signoff's parameters; the pick stays in Q = 2 at 2.00 MHz
    qsel, fsel = (int(float(os.environ.get(f"SIGNOFF_{name}", 0))) for name in ("QMODE", "FMODE"))
    found = {}
    try:
        session.source(write_deck(run.folder / "pick.sp", run.preamble))
        _, shipped, _ = board.production_pick(run.folder)
        print(f"shipped_code = {shipped}", flush=True)
        codes = list(dict.fromkeys((trim.MID_CODE, shipped)))

        # FINAL VALUES
        # The operating points run on the pick's deck, whose tolerances hold the tails' low-pass
        # within microvolts; the start-up deck keeps ngspice's defaults for its transients.
        board.set_temperature(run.temperature)
        board.set_qsel(qsel)
        board.set_fsel(fsel)
        ends = [window[3] for code in codes for start in starts(code) for window in start.windows]
        finals = {code: operating_point(board, code) for code in dict.fromkeys(ends)}

        # TRANSIENTS
        # The .ic line takes no alter, so the starts from Vg at VDD run last, after one reset. The
        # starts from power-down take their operating point with the line's 0 V on Vg and vgf, where
        # pdhold holds both anyway.
        deck = run.folder / "startup.sp"
        deck.write_text(deck_text(DECK, run.preamble))
        session.source(deck)
        for from_vdd in (False, True):
            if from_vdd:
                session.command("alterparam vgstart=1")
                session.command("reset")
            session.command("save " + " ".join(SAVED))
            for code in codes:
                for start in (start for start in starts(code) if start.from_vdd == from_vdd):
                    found.setdefault(code, {})[start.name] = run_start(session, run.vdd, start, qsel, fsel, finals)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"startup bench: {error}")

    for code in codes:
        report(code, found[code])


if __name__ == "__main__":
    main()
