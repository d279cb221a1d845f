"""Trim bench: AC of the whole IP at 27 C, the code pick, then AC at 27 C and at the bench's
temperature with that code held, in every mode on the nominal part, all in one ngspice session so
that a mismatch sample is kept."""

import sys
from pathlib import Path

import numpy as np

from . import qmodes, trim
from .bench import Run, write_deck
from .ngspice import SimulationError


def main():
    run = Run("trim bench")
    folder, header, temperature = run.folder, run.header, run.temperature
    board = run.board()
    try:
        board.session.source(write_deck(folder / "trim.sp", run.preamble))
        f0_mid, code, clamped = board.production_pick(folder)
        sampled = "MC_MM_SWITCH=1" in Path(header).read_text()
        at_pick = temperature == trim.PICK_TEMP

        # CODES AT 27 C
        # The neighbours serve only the nominal part's pick check at 27 C, and a mismatch sample at
        # 27 C serves only the trim margin, which the code 16 sweep gives.
        wanted = () if sampled else (code - 1, code + 1, code) if at_pick else (code,)
        neighbours = {}
        for other in wanted:
            if 0 <= other < trim.CODES:
                board.set_code(other)
                sweep, neighbours[other] = board.read()
                if other == code:
                    trim.write_sweep(folder / "sweep_shipped.csv", *sweep)

        # THE OTHER MODES AT 27 C, THEN THE CODE HELD AT THE RUN'S TEMPERATURE
        # A nominal run also reads every other mode, at 27 C and at its own temperature, on the pick
        # it has made.
        modes = None
        board.set_code(code)
        if not sampled:
            modes = qmodes.measure(board, dict.fromkeys((trim.PICK_TEMP, temperature)))
        hot = None
        if not at_pick:
            board.set_temperature(temperature)
            hot = board.response()
    except (SimulationError, ValueError) as error:
        sys.exit(f"trim bench: {error}")

    print(f"f0_pick_mhz = {f0_mid / 1e6:.6f}")
    print(f"code = {code}")
    print(f"code_clamped = {int(clamped)}")
    print(f"end_margin_pct = {trim.end_margin_pct(f0_mid):.4f}")
    print(f"window_misses = {board.window_misses}")
    for other, (f0, q, _) in sorted(neighbours.items()):
        print(f"f0_code{other}_mhz = {f0 / 1e6:.6f}")
    if at_pick and not sampled:
        nearest = min(neighbours, key=lambda other: trim.miss(neighbours[other][0]))
        print(f"pick_miss = {int(nearest != code)}")
    if code in neighbours:
        f0_27, q_27, gain_27 = neighbours[code]
        print(f"q_27c = {q_27:.5f}")
        print(f"f0_mhz = {f0_27 / 1e6:.6f}")
    f0_hot, q_hot, gain_hot = hot or neighbours.get(code, (None, None, None))
    if f0_hot is not None:
        if code in neighbours:
            print(f"drift_pct = {(f0_hot / f0_27 - 1) * 100:.4f}")
        print(f"f0_err_pct = {(f0_hot / trim.TARGET_HZ - 1) * 100:.4f}")
        print(f"q = {q_hot:.5f}")
        print(f"gain_db = {20 * np.log10(gain_hot):.3f}")
    if modes:
        qmodes.print_figures(modes)


if __name__ == "__main__":
    main()
