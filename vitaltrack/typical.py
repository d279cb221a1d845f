"""The whole IP at typical (tt, 1.8 V, 27 C, code 16): f0, Q, Vg and supply current, with each drawn
block's extraction in place of its schematic.

Usage: python -m vitaltrack.typical BLOCK.spice ..., for the netlists that `signoff extract` writes,
each named after its block (`make typical` builds them).
"""

import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from .bench import ROOT, Board, write_deck
from .netlist import with_subcircuit
from .ngspice import Session, SimulationError

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python -m vitaltrack.typical BLOCK.spice ...")
    extractions = [Path(argument) for argument in sys.argv[1:]]
    folder = Path(tempfile.mkdtemp(prefix="vitaltrack-"))
    cells = ROOT / "cells/vitaltrack.spice"
    for extracted in extractions:
        try:
            text = with_subcircuit(cells, extracted.stem, extracted.read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"typical: {extracted}: {error}")
        cells = folder / f"vitaltrack_{extracted.stem}.spice"
        cells.write_text(text)

    session = Session(folder / "ngspice.log")
    board = Board(session, 1.8)
    preamble = [f".lib {MODELS} tt", ".temp 27", ".param vdd=1.8 vref=1.2"]
    try:
        session.source(write_deck(folder / "typical.sp", preamble, netlist=cells))
        session.command("op")
        vg = session.vector("xdut.vg")[0]
        f0, q, gain = board.response()
        session.command("tran 10n 30u 0 10n uic")
        time, current = session.vector("time"), -session.vector("vvdd#branch")
        settled = time >= 25e-6
        supply = np.trapezoid(current[settled], time[settled]) / (time[settled][-1] - time[settled][0])
    except (SimulationError, ValueError) as error:
        sys.exit(f"typical: {error}")

    print("vitaltrack at tt, 1.8 V, 27 C, code 16")
    print(f"netlist: extracted {', '.join(extracted.stem for extracted in extractions)}; the wires between them estimated")
    print(f"f0 = {f0 / 1e6:.4f} MHz")
    print(f"Q = {q:.3f}")
    print(f"passband gain = {20 * np.log10(gain):.2f} dB")
    print(f"Vg = {vg:.4f} V")
    print(f"supply current = {supply * 1e6:.1f} uA")
    print(f"log in {folder}")


if __name__ == "__main__":
    main()
