"""Q settings bench: the production pick at 27 C in Q = 2, then f0 and Q with QSEL at Q = 1 and Q = 4,
at 27 C and at the bench's temperature with that code held, in one ngspice session."""

import math
import sys

from . import trim
from .bench import QSEL_Q, Run, write_deck
from .ngspice import SimulationError

SETTINGS = {1: "q1", 2: "q4"}  # QSEL value and the name its figures carry


def main():
    run = Run("qmodes bench")
    board = run.board()
    results = {}
    try:
        board.session.source(write_deck(run.folder / "qmodes.sp", run.preamble))
        _, code, _ = board.production_pick(run.folder)
        board.set_code(code)
        for qsel in SETTINGS:
            board.set_qsel(qsel)
            results[qsel] = [board.response()]
        if run.temperature != trim.PICK_TEMP:
            board.set_temperature(run.temperature)
            for qsel in SETTINGS:
                board.set_qsel(qsel)
                results[qsel].append(board.response())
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


if __name__ == "__main__":
    main()
