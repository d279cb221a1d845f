"""The IP on its board (benches/board.inc) in an ngspice session: trim code, temperature, AC response."""

import os
import sys
from pathlib import Path

import numpy as np

from . import trim
from .ngspice import Session
from .response import f0_and_q

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "ac dec 100 600k 7meg"
SWEEP_1MHZ = "ac dec 100 300k 3.5meg"  # the same span about 1.00 MHz, for FSEL = 1
# Once a part is picked, each sweep spans this factor either side of the model's f0 at its code:
# Q = 1's edges at 0.62 and 1.62 times f0 with the drift over temperature and the model's error
# well inside, so that a peak or an edge outside it is refused as the response is read.
WINDOW = 2.0
WIDE_WINDOW = 4.0  # the second look, where the response does not fit the first
POINTS_A_DECADE = 100
QSEL_Q = {0: 2.0, 1: 1.0, 2: 4.0, 3: 2.0}


def write_deck(path, preamble, netlist=ROOT / "cells/vitaltrack.spice", top="vitaltrack"):
    """A deck of the whole IP on its board, with the given model and netlist lines first."""
    lines = [
        "* vitaltrack on its board",
        *preamble,
        # The filter OTAs' tails sit behind the 251 kOhm low-pass, where no DC current flows. With
        # ngspice's default tolerances an operating point could stop with the two ends millivolts apart,
        # which moves f0 by a percent or more; these keep them within microvolts.
        ".options reltol=1e-4 vntol=1e-8",
        ".param start=1 ramp=1n codea=16 codeb=16 tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0.5 a05=0 a2=0 a8=0 a14=0",
        ".param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0",
        f'.include "{ROOT / "benches/board.inc"}"',
        f'.include "{netlist}"',
        f"xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 {top}",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def deck_text(source, preamble, **parameters):
    """A deck's text with preamble after its title, its .lib lines dropped, its .include paths made
    absolute and the given .param values set. A parameter that the deck does not set is refused."""
    source = Path(source)
    lines = source.read_text().splitlines()
    out, missing = [lines[0], *preamble], set(parameters)
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            line = f'.include "{(source.parent / words[1].strip(chr(34) + chr(39))).resolve()}"'
        elif keyword == ".param" and set(parameters) & {word.split("=")[0] for word in words[1:]}:
            for place, word in enumerate(words[1:], 1):
                key = word.split("=")[0]
                if key in parameters:
                    words[place] = f"{key}={parameters[key]:.9g}"
                    missing.discard(key)
            line = " ".join(words)
        out.append(line)
    if missing:
        raise ValueError(f"{source} sets no .param {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


class Run:
    """A signoff command bench's run: its folder, header, netlist, supply and temperature."""

    def __init__(self, bench_name):
        environment = os.environ
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header, self.netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
            self.vdd, self.temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            sys.exit(f"{bench_name}: the signoff environment is incomplete ({error})")
        self.preamble = [f'.include "{self.header}"', f'.include "{self.netlist}"']

    def board(self):
        """An ngspice session logging into the run's folder, and the board on it."""
        return Board(Session(self.folder / "ngspice.log"), self.vdd)


class Board:
    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.fsel = 0
        self.f0_mid = None  # f0 at code 16 once the part is picked
        self.expected_hz = None
        self.window_misses = 0

    def set_pin(self, source, level):
        """A static pin at 0 or 1. The pwl is set too, because an operating point that falls back to
        ngspice's transient op takes the source's value at t = 0, not its dc."""
        volts = level * self.vdd
        self.session.command(f"alter {source} dc = {volts}")
        self.session.command(f"alter @{source}[pwl] = [ 0 {volts} 1 {volts} ]")

    def set_code(self, code):
        for bit, level in enumerate(trim.bits(code)):
            self.set_pin(f"vtrim{bit}", level)
        self.expected_hz = trim.f0_law(code, self.f0_mid) if self.f0_mid else None

    def set_qsel(self, qsel):
        """QSEL[1:0]: 0 gives Q = 2, 1 gives Q = 1, 2 gives Q = 4 and 3 gives Q = 2."""
        if qsel not in QSEL_Q:
            raise ValueError(f"QSEL {qsel!r} is not one of 0 to 3")
        for bit in (0, 1):
            self.set_pin(f"vqsel{bit}", (qsel >> bit) & 1)

    def set_fsel(self, fsel):
        """FSEL: 0 gives 2.00 MHz, 1 gives 1.00 MHz; the sweep follows."""
        if fsel not in (0, 1):
            raise ValueError(f"FSEL {fsel!r} is not 0 or 1")
        self.set_pin("vfsel", fsel)
        self.fsel = fsel

    def set_temperature(self, celsius):
        self.session.command(f"option temp = {celsius}")

    def span(self, window=WINDOW):
        """The sweep: about the model's f0 once the part is picked, else the production span."""
        if self.expected_hz is None:
            return SWEEP_1MHZ if self.fsel else SWEEP
        centre = self.expected_hz / (2 if self.fsel else 1)
        return f"ac dec {POINTS_A_DECADE} {centre / window:.6g} {centre * window:.6g}"

    def sweep(self, window=WINDOW):
        """(frequency, |V(outp, outn) / V(inp, inn)|) of one AC sweep."""
        self.session.command(self.span(window))
        frequency = self.session.vector("frequency").real
        output = self.session.vector("outp") - self.session.vector("outn")
        source = self.session.vector("inp") - self.session.vector("inn")
        return frequency, np.abs(output / source)

    def read(self):
        """(sweep, (f0, Q, peak gain)) of V(outp, outn) over V(inp, inn).

        A response whose peak or an edge falls outside the window about the model's f0 is refused
        there and read again over a span twice as wide each way, so that a part far from the model
        still gives its f0; each second look is counted in window_misses.
        """
        sweep = self.sweep()
        try:
            return sweep, f0_and_q(*sweep)
        except ValueError:
            if self.expected_hz is None:
                raise
        self.window_misses += 1
        sweep = self.sweep(WIDE_WINDOW)
        return sweep, f0_and_q(*sweep)

    def response(self):
        """(f0, Q, peak gain) of V(outp, outn) over V(inp, inn)."""
        return self.read()[1]

    def production_pick(self, folder):
        """The production step: a sweep at code 16 and 27 C, written as the test floor's file,
        and the trim procedure run on that file.

        Returns (f0 at code 16, code, clamped), and leaves the board at 27 C and code 16, with
        FSEL = 0 and QSEL at Q = 2.
        """
        self.f0_mid = None
        self.set_temperature(trim.PICK_TEMP)
        self.set_qsel(0)
        self.set_fsel(0)
        self.set_code(trim.MID_CODE)
        path = Path(folder) / "sweep_code16.csv"
        trim.write_sweep(path, *self.sweep())
        f0_mid, code, clamped = trim.procedure(path)
        self.f0_mid = f0_mid
        self.set_code(trim.MID_CODE)
        return f0_mid, code, clamped
