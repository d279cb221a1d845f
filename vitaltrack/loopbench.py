"""Loop benches: the tuning loop or the common-mode loops, broken at their ports, at code 16 and at the
code that the production pick gives, in one ngspice session.

Usage: python -m vitaltrack.loopbench tuning|cmfb, as a signoff command bench.
"""

import math
import os
import sys

import numpy as np

from . import trim
from .bench import ROOT, Run, deck_text, write_deck
from .loopgain import margin, reduced, return_ratio
from .ngspice import SimulationError

# One operating point serves every port. The sweep starts below the loops' dominant poles (the tuning
# loop's lies under 1 Hz, the common-mode loops' near 1 kHz) and ends where every gain is far below unity.
SWEEP = "dec 10 1m 1g"
BLOCK_F = 1.0  # each break's DC block, in series with its shunt port
LOWPASS_EDGE = 1 / math.sqrt(2)

# loop name: (series port, shunt port), numbered as in the deck
TUNING_PORTS = {"tuning": (1, 2)}
CMFB_PORTS = {"bp": (1, 2), "lp": (3, 4), "rep": (5, 6)}

# QSEL, FSEL, the loops judged there and the suffix of their figures
TUNING_SETTINGS = ((0, 0, ("tuning",), "_q2"), (1, 0, ("tuning",), "_q1"))
CMFB_SETTINGS = (
    (0, 0, ("bp", "lp", "rep"), ""),
    (1, 0, ("bp",), "_q1"),  # the Q setting changes only the halves that drive BP
    (2, 0, ("bp",), "_q4"),
    (0, 1, ("bp", "lp"), "_1mhz"),  # the FSEL bank doubles BP's and LP's capacitance
)


def port_impedances(session, ports):
    """(frequency, open-circuit impedances) of the last sp analysis, the DC blocks taken out."""
    frequency = session.vector("frequency").real
    count = 2 * len(ports)
    impedance = np.empty((len(frequency), count, count), dtype=complex)
    for row in range(count):
        for column in range(count):
            impedance[:, row, column] = session.vector(f"z_{row + 1}_{column + 1}")
    for _, shunt in ports.values():
        impedance[:, shunt - 1, shunt - 1] -= 1 / (2j * math.pi * frequency * BLOCK_F)
    return frequency, impedance


def loop_margins(session, ports, names):
    """Margin of each named loop, with every other loop closed."""
    frequency, impedance = port_impedances(session, ports)
    found = {}
    for name in names:
        series, shunt = ports[name]
        others = [other_series - 1 for other, (other_series, _) in ports.items() if other != name]
        two_port = reduced(impedance, [series - 1, shunt - 1], others)
        try:
            found[name] = margin(frequency, return_ratio(two_port))
        except ValueError as error:
            raise ValueError(f"loop {name}: {error}") from None
    return frequency, found


def lowpass_corner(session, frequency):
    """Corner of V(vgf) / V(vg), a single pole: f / sqrt(1 / |H|^2 - 1) at the two points about the
    3 dB level, taken between them in log f."""
    ratio = np.abs(session.vector("xdut.vgf") / session.vector("vg"))
    below = np.nonzero(ratio < LOWPASS_EDGE)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the tail low-pass does not fall through 3 dB inside the sweep")
    pair = [below[0] - 1, below[0]]
    corners = np.log(frequency[pair] / np.sqrt(1 / ratio[pair] ** 2 - 1))
    share = (ratio[pair[0]] - LOWPASS_EDGE) / (ratio[pair[0]] - ratio[pair[1]])
    return math.exp(corners[0] + share * (corners[1] - corners[0]))


def print_margin(name, suffix, found):
    print(f"crossover_{name}{suffix}_hz = {found.crossover_hz:.6g}")
    print(f"pm_{name}{suffix}_deg = {found.pm_deg:.4f}")
    print(f"crossover_hz = {found.crossover_hz:.6g}")
    print(f"pm_deg = {found.pm_deg:.4f}")
    print(f"dc_gain_{name}{suffix}_db = {found.dc_gain_db:.3f}")
    print(f"unity_crossings_{name}{suffix} = {found.crossings}")


def held_setting(ports):
    """The setting that the mode matrix holds from signoff's parameters, with every loop judged in
    it, or None in CI's own runs."""
    held = {name: int(float(os.environ[f"SIGNOFF_{name.upper()}"]))
            for name in ("qmode", "fmode") if f"SIGNOFF_{name.upper()}" in os.environ}
    if not held:
        return None
    return ((held.get("qmode", 0), held.get("fmode", 0), tuple(ports), ""),)


def swept(session, board, ports, qsel, fsel, names):
    """One sp sweep in a setting: (frequency, each named loop's margin)."""
    board.set_qsel(qsel)
    board.set_fsel(fsel)
    session.command(f"sp {SWEEP}")
    return loop_margins(session, ports, names)


def tuning(session, board):
    for qsel, fsel, names, suffix in held_setting(TUNING_PORTS) or TUNING_SETTINGS:
        frequency, found = swept(session, board, TUNING_PORTS, qsel, fsel, names)
        print(f"vglp_corner_hz = {lowpass_corner(session, frequency):.6g}")

        # STATIC LOCK, FROM THE SWEEP'S OPERATING POINT
        plot = session.last_plot("op")
        value = {node: float(session.vector(f"{plot}.{node}")[0].real)
                 for node in ("vg", "xdut.vgf", "xdut.op", "xdut.on", "xdut.tp", "xdut.tn")}
        error = (value["xdut.op"] - value["xdut.on"]) / (value["xdut.tp"] - value["xdut.tn"]) - 1
        print(f"vg_v = {value['vg']:.6g}")
        print(f"static_error_pct = {100 * error:.6g}")
        print(f"vglp_offset_uv = {1e6 * abs(value['vg'] - value['xdut.vgf']):.6g}")
        print_margin("tuning", suffix, found["tuning"])


def cmfb(session, board):
    for qsel, fsel, names, suffix in held_setting(CMFB_PORTS) or CMFB_SETTINGS:
        _, found = swept(session, board, CMFB_PORTS, qsel, fsel, names)
        for name in names:
            print_margin(name, suffix, found[name])


BENCHES = {"tuning": ("benches/tuneloop.sp", tuning), "cmfb": ("benches/cmfbloop.sp", cmfb)}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python -m vitaltrack.loopbench {'|'.join(BENCHES)}")
    deck_name, measure = BENCHES[sys.argv[1]]
    source = ROOT / deck_name
    run = Run("loop bench")
    board = run.board()
    session = board.session
    try:
        session.source(write_deck(run.folder / "pick.sp", run.preamble))
        _, shipped, _ = board.production_pick(run.folder)
        print(f"shipped_code = {shipped}")
        deck = run.folder / source.name
        deck.write_text(deck_text(source, run.preamble, code=trim.MID_CODE, block=BLOCK_F))
        session.source(deck)
        session.command("option keepopinfo")
        board.set_temperature(run.temperature)
        for code in dict.fromkeys((trim.MID_CODE, shipped)):
            board.set_code(code)
            print(f"code = {code}", flush=True)
            measure(session, board)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"loop bench: {error}")


if __name__ == "__main__":
    main()
