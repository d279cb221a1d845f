"""The modes: f0 and Q in the other Q settings at 2.00 MHz and in every Q setting at 1.00 MHz (FSEL = 1),
at 27 C and at the run's temperature with the shipped code held, in the trim bench's session."""

import math

from .bench import QSEL_Q

# FSEL: (prefix of its figures, QSEL settings and their names, figures that the rows judge)
MODES = {
    0: ("", {1: "q1", 2: "q4"}, "f0_qmodes_mhz", "drift_qmodes_pct", "q_qmodes_ratio"),
    1: ("1mhz_", {0: "q2", 1: "q1", 2: "q4"}, "f0_1mhz_mhz", "f0_1mhz_drift_pct", "q_1mhz_ratio"),
}


def responses(board, fsel, settings):
    board.set_fsel(fsel)
    found = {}
    for qsel in settings:
        board.set_qsel(qsel)
        found[qsel] = board.response()
    return found


def measure(board, temperatures):
    """Responses in every mode but Q = 2 at 2.00 MHz, at each temperature, with the code held;
    leaves the board in Q = 2 at 2.00 MHz."""
    found = {}
    for celsius in temperatures:
        board.set_temperature(celsius)
        for fsel, (_, settings, _, _, _) in MODES.items():
            for qsel, response in responses(board, fsel, settings).items():
                found.setdefault((fsel, qsel), []).append(response)
    board.set_fsel(0)
    board.set_qsel(0)
    return found


def print_figures(found):
    """Each mode's figures: f0 at 27 C, and Q, gain and drift at the last temperature measured."""
    for fsel, (prefix, settings, f0_figure, drift_figure, ratio_figure) in MODES.items():
        for qsel, name in settings.items():
            (f0_27, _, _), (f0_hot, q_hot, gain_hot) = found[fsel, qsel][0], found[fsel, qsel][-1]
            print(f"f0_{prefix}{name}_27c_mhz = {f0_27 / 1e6:.6f}")
            print(f"q_{prefix}{name} = {q_hot:.5f}")
            print(f"gain_{prefix}{name}_db = {20 * math.log10(gain_hot):.3f}")
            print(f"{f0_figure} = {f0_27 / 1e6:.6f}")
            print(f"{drift_figure} = {(f0_hot / f0_27 - 1) * 100:.4f}")
            print(f"{ratio_figure} = {q_hot / QSEL_Q[qsel]:.5f}")
