"""An ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os
import re
import sys

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR_MARKS = ("error", "errors", "fatal", "no such command", "unable to open", "undefined parameter", "timestep too small", "simulation(s) aborted", "singular matrix", "no convergence")
# whole words only, so that a figure such as static_error_pct is no error
ERROR_PATTERN = re.compile(r"(?<![\w])(" + "|".join(re.escape(mark) for mark in ERROR_MARKS) + r")(?![\w])")

# A failed meas prints "Error: measure NAME ..." and "meas ... NAME ... failed!", and its vector keeps
# the value of an earlier meas of that name, so every failed measure is caught by name.
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!)", re.IGNORECASE)
# a deck names the measures that a search expects to fail: "* may fail: NAME ..."
MAY_FAIL = re.compile(r"^\s*\*\s*may fail:\s*(.*)$", re.IGNORECASE)

ANALYSES = ("op", "dc", "ac", "sp", "tran", "noise")
# ngspice's words once gmin and source stepping have failed: its pseudo-transient operating point,
# which can end off the loops' lock (a part read 1.44 MHz where its neighbours read 1.7), and the
# failure of that too
FALLBACK = ("transient op started", "operating point could not be simulated")
# Such an analysis is run again with a shunt from every node to ground, which changes the path of
# the iterations; at 1e15 Ohm the IP's nodes draw under 10 pA through it in all. The shunt stays for
# the rest of the session, and an analysis that still falls back on the last shunt fails.
SHUNTS = (1e15, 1e14)


def failed_measures(lines):
    """Names of the measures that a run's printed lines report as failed."""
    found = []
    for line in lines:
        match = FAILED_MEASURE.match(line)
        if match:
            found.append((match.group(1) or match.group(2)).lower())
    return found


def may_fail(path):
    """Measures that a deck names as expected to fail."""
    try:
        lines = open(path, encoding="utf-8", errors="replace").read().splitlines()
    except OSError:
        return set()
    return {name.lower() for line in lines for match in [MAY_FAIL.match(line)] if match
            for name in match.group(1).replace(",", " ").split()}


def fallback(lines):
    """Whether printed lines show an operating point past gmin and source stepping."""
    return any(mark in line.lower() for line in lines for mark in FALLBACK)


def _library_path():
    return os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so.0"


class Session:
    """One ngspice instance. The shared library holds global state, so a process has one session."""

    _instance = None

    def __init__(self, log=None):
        if Session._instance is not None:
            raise SimulationError("libngspice allows one session a process")
        Session._instance = self
        self.lines = []
        self.log = open(log, "a") if log else None
        self.exited = False
        self.shunt = None
        self.retries = []  # (command, shunt) of every analysis run again
        self._library = ctypes.CDLL(_library_path())
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        # the callbacks must outlive the session
        self._callbacks = (_PRINT(self._print), _PRINT(lambda *_: 0), _EXIT(self._exit), _RUNNING(lambda *_: 0))
        printer, status, leave, running = self._callbacks
        self._library.ngSpice_Init(printer, status, leave, None, None, running, None)
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self.command(line)

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line[len(prefix):] if line.startswith(prefix) else line
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _exit(self, status, unload, quit, _identity, _user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one control command and raise on any error line that it printed, and on any failed
        measure that the deck does not name as one that may fail."""
        words = text.split()
        allowed = may_fail(words[1]) if len(words) == 2 and words[0] == "source" else set()
        start = len(self.lines)
        self._library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        failed = [name for name in dict.fromkeys(failed_measures(printed)) if name not in allowed]
        problems = [line for line in printed if ERROR_PATTERN.search(line.lower())
                    and "measure" not in line.lower() and not line.lower().startswith("circuit:")]
        if failed:
            problems = [f"measure {name} failed" for name in failed] + problems
        # a deck sourced with its own analyses is not run again, so its fallback fails at once
        fell_back = bool(words) and words[0] in (*ANALYSES, "source") and fallback(printed)
        if fell_back and words[0] in ANALYSES and not self.exited and self._retry(text):
            return self.command(text)
        if fell_back and not problems:
            problems = ["the operating point fell back to ngspice's transient op"]
        if problems or self.exited:
            raise SimulationError(f"ngspice: '{text}': " + "; ".join(problems[:3] or ["ngspice exited"]))
        return printed

    def _retry(self, text):
        """Whether an analysis whose operating point fell back runs again, on the next shunt."""
        shunts = [shunt for shunt in SHUNTS if self.shunt is None or shunt < self.shunt]
        if not shunts:
            return False
        self.shunt = shunts[0]
        self.retries.append((text, self.shunt))
        note = f"ngspice: '{text}' found no operating point by stepping; run again with rshunt = {self.shunt:g} Ohm"
        print(note, file=sys.stderr, flush=True)
        if self.log:
            self.log.write(note + "\n")
        self.command(f"option rshunt={self.shunt:g}")
        return True

    def source(self, path):
        self.command(f"source {path}")

    def plot(self):
        """Name of the current plot."""
        return self._library.ngSpice_CurPlot().decode()

    def last_plot(self, kind):
        """Name of the newest plot of a kind (op, ac, sp, ...). With option keepopinfo each AC or SP
        analysis leaves its operating point in an op plot, so no separate op is run for it."""
        names = self._library.ngSpice_AllPlots()
        index = 0
        while names[index]:
            name = names[index].decode()
            if name.startswith(kind) and name[len(kind):].isdigit():
                return name
            index += 1
        raise SimulationError(f"ngspice holds no {kind} plot")

    def noise(self, arguments):
        """Run .noise and return (frequency, input-referred, output) densities in V^2/Hz.

        The spectra land in the plot before the integrated one, which is left current. The project
        runs ngspice on KLU (signoff/vitaltrack.toml, [spice]), and ngspice's .noise runs only on its
        sparse solver, so the session switches to it for the analysis and back.
        """
        self.command("option sparse")
        try:
            self.command(f"noise {arguments}")
        finally:
            self.command("option klu")
        integrated = self.plot()
        if not integrated.startswith("noise") or not integrated[5:].isdigit():
            raise SimulationError(f"noise left the plot {integrated} current")
        spectra = f"noise{int(integrated[5:]) - 1}"
        self.command(f"setplot {spectra}")
        return (self.vector("frequency").real, np.abs(self.vector("inoise_spectrum")) ** 2,
                np.abs(self.vector("onoise_spectrum")) ** 2)

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        vector = info.contents
        if vector.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if vector.complex:
            return np.array([complex(vector.complex[i].real, vector.complex[i].imag) for i in range(vector.length)])
        return np.array(vector.real[:vector.length])
