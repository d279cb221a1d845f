"""A plain bench deck run at code 16 and at the code that the trim procedure picks at 27 C, in one ngspice session.

Usage: python -m vitaltrack.shipped benches/DECK.sp [--schematic CELL], as a signoff command bench. The
deck takes its code from `.param code=16`; each run prints `code = N` and then every figure that the
deck prints. With --schematic, the pick runs on signoff's netlist (the drawn cell's extraction) and the
deck on the cell's schematic, whose device paths it probes, carrying the extraction's capacitance on the
cell's ports.
"""

import os
import re
import sys
from pathlib import Path

from . import trim
from .bench import ROOT, Run, deck_text, write_deck
from .netlist import with_port_wiring
from .ngspice import SimulationError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def deck_at_code(source, code, preamble, **parameters):
    """The deck's text with the kit's models replaced by preamble, paths made absolute and the code set."""
    return deck_text(source, preamble, code=code, **parameters)


def with_schematic(text, name):
    """signoff's netlist text with the extracted subcircuit name replaced by its schematic and wiring."""
    out, skipping, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            skipping, found = True, True
        elif skipping and keyword == ".ends":
            skipping = False
        elif not skipping:
            out.append(line)
    if not found or skipping:
        raise ValueError(f"the netlist holds no complete subcircuit {name}")
    return with_port_wiring(ROOT / "cells" / f"{name}.spice", name, text) + "\n".join(out) + "\n"


def figures(lines):
    """'name = number' lines of ngspice's output, as printed."""
    return [f"{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, lines) if match]


def main():
    arguments = sys.argv[1:]
    schematic = None
    if len(arguments) == 3 and arguments[1] == "--schematic":
        schematic = arguments[2]
    elif len(arguments) != 1:
        sys.exit("usage: python -m vitaltrack.shipped DECK [--schematic CELL]")
    source = (ROOT / arguments[0]).resolve()
    run = Run("shipped")
    # the mode matrix sets QSEL and FSEL from signoff's parameters; the pick stays in Q = 2 at 2.00 MHz
    setting = {name: int(float(os.environ[f"SIGNOFF_{name.upper()}"]))
               for name in ("qmode", "fmode") if f"SIGNOFF_{name.upper()}" in os.environ}
    folder, header, netlist, preamble = run.folder, run.header, run.netlist, run.preamble
    board = run.board()
    session = board.session
    try:
        session.source(write_deck(folder / "pick.sp", preamble))
        if schematic:
            cells = folder / f"cells_{schematic}_schematic.spice"
            cells.write_text(with_schematic(Path(netlist).read_text(), schematic))
            preamble = [f'.include "{header}"', f'.include "{cells}"']
        _, shipped, _ = board.production_pick(folder)
        print(f"shipped_code = {shipped}")
        for code in dict.fromkeys((trim.MID_CODE, shipped)):
            deck = folder / f"{source.stem}_code{code}.sp"
            deck.write_text(deck_at_code(source, code, preamble, **setting))
            print(f"code = {code}")
            print("\n".join(figures(session.command(f"source {deck}"))), flush=True)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"shipped: {error}")


if __name__ == "__main__":
    main()
