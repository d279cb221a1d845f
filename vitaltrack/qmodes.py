"""Modes bench: the production pick at 27 C in Q = 2 at 2.00 MHz, then f0 and Q in the other Q settings
at 2.00 MHz and in every Q setting at 1.00 MHz (FSEL = 1), at 27 C and at the bench's temperature with
that code held, in one ngspice session."""

import math
import sys

from . import trim
from .bench import QSEL_Q, Run, write_deck
from .ngspice import SimulationError

SETTINGS = {1: "q1", 2: "q4"}  # QSEL value and the name its figures carry at 2.00 MHz
LOW_SETTINGS = {0: "q2", 1: "q1", 2: "q4"}  # every Q setting at 1.00 MHz


def responses(board, fsel, settings):
    board.set_fsel(fsel)
    found = {}
    for qsel in settings:
        board.set_qsel(qsel)
        found[qsel] = board.response()
    return found


def main():
    run = Run("qmodes bench")
    board = run.board()
    results, low = {}, {}
    try:
        board.session.source(write_deck(run.folder / "qmodes.sp", run.preamble))
        _, code, _ = board.production_pick(run.folder)
        board.set_code(code)
        temperatures = [trim.PICK_TEMP] + ([run.temperature] if run.temperature != trim.PICK_TEMP else [])
        for celsius in temperatures:
            board.set_temperature(celsius)
            for qsel, found in responses(board, 0, SETTINGS).items():
                results.setdefault(qsel, []).append(found)
            for qsel, found in responses(board, 1, LOW_SETTINGS).items():
                low.setdefault(qsel, []).append(found)
    except (SimulationError, ValueError) as error:
        sys.exit(f"qmodes bench: {error}")
    print(f"code = {code}")
    for qsel, name in SETTINGS.items():
        (f0_27, q_27, gain_27), (f0_hot, q_hot, gain_hot) = results[qsel][0], results[qsel][-1]
        print(f"f0_{name}_27c_mhz = {f0_27 / 1e6:.6f}")
        print(f"q_{name} = {q_hot:.5f}")
        print(f"q_{name}_error_pct = {(q_hot / QSEL_Q[qsel] - 1) * 100:.3f}")
        print(f"gain_{name}_db = {20 * math.log10(gain_hot):.3f}")
        print(f"f0_qmodes_mhz = {f0_27 / 1e6:.6f}")
        print(f"drift_qmodes_pct = {(f0_hot / f0_27 - 1) * 100:.4f}")
    for qsel, name in LOW_SETTINGS.items():
        (f0_27, q_27, gain_27), (f0_hot, q_hot, gain_hot) = low[qsel][0], low[qsel][-1]
        print(f"f0_1mhz_{name}_27c_mhz = {f0_27 / 1e6:.6f}")
        print(f"q_1mhz_{name} = {q_hot:.5f}")
        print(f"gain_1mhz_{name}_db = {20 * math.log10(gain_hot):.3f}")
        print(f"f0_1mhz_mhz = {f0_27 / 1e6:.6f}")
        print(f"f0_1mhz_drift_pct = {(f0_hot / f0_27 - 1) * 100:.4f}")
        print(f"q_1mhz_ratio = {q_hot / QSEL_Q[qsel]:.5f}")


if __name__ == "__main__":
    main()
