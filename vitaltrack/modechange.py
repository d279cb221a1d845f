"""Mode-change bench: with a 2 MHz tone applied, QSEL goes to Q = 4, then FSEL to 1.00 MHz, then PD
rises and falls, at the code of the production pick, in one transient.

For each change it prints the time until the outputs' common mode and the tone's amplitude stay
within 1 % of their values at the end of that segment, and it counts the segments that end with a
loop left stuck: the tuning loop off its lock by more than 1 %, or a common-mode loop (BP, LP,
replica) more than 50 mV off VCM. The powered-down segment holds every loop by design, so only
its outputs are judged, against 1 % of the amplitude before it.
"""

import math
import sys

import numpy as np

from .bench import Run, write_deck
from .ngspice import SimulationError

TONE_HZ = 2e6
TONE_V = 0.025  # a side, 100 mVpp differential, the specification's largest input
STEP = 10e-9
GRID = 2.5e-9  # the projection's grid, 200 points a period
# (name, start of its segment, pin, level after the change)
CHANGES = (("qsel", 10e-6, "qsel", 2), ("fsel", 25e-6, "fsel", 1), ("pdon", 40e-6, "pd", 1), ("wake", 50e-6, "pd", 0))
END = 80e-6
LOCK_TOLERANCE = 0.01
CM_TOLERANCE = 0.05
SAVED = ("outp", "outn", "xdut.xip.bpp", "xdut.xip.bpn", "xdut.xip.lpp", "xdut.xip.lpn",
         "xdut.xip.op", "xdut.xip.on", "xdut.xip.tp", "xdut.xip.tn", "xdut.xip.vcmref")


def level_pwl(vdd, before, after, at):
    """A pwl list for a pin that steps from one level to another at a time, with a 10 ns edge."""
    return f"[ 0 {before * vdd:.6g} {at:.9g} {before * vdd:.6g} {at + 10e-9:.9g} {after * vdd:.6g} ]"


def amplitude(time, signal, start, stop, frequency=TONE_HZ):
    """Amplitude of the tone in each whole period between two times: (period ends, amplitudes)."""
    period = 1 / frequency
    count = int(math.floor((stop - start) / period + 1e-9))
    ends, values = [], []
    for index in range(count):
        grid = start + index * period + np.arange(0, period, GRID)
        wave = np.interp(grid, time, signal)
        phase = 2 * math.pi * frequency * grid
        values.append(2 * abs(np.mean(wave * np.exp(-1j * phase))))
        ends.append(grid[-1] + GRID)
    return np.array(ends), np.array(values)


def settle_us(times, values, reference, band, start):
    """Microseconds from start until values stay within band of reference, inf if they never do."""
    outside = np.nonzero(np.abs(values - reference) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        return math.inf
    return (times[outside[-1] + 1] - start) * 1e6


def main():
    run = Run("modechange bench")
    board = run.board()
    session = board.session
    vdd = run.vdd
    try:
        session.source(write_deck(run.folder / "modechange.sp", run.preamble))
        _, code, _ = board.production_pick(run.folder)
        board.set_code(code)
        board.set_temperature(run.temperature)
        schedule = {}
        for name, at, pin, level in CHANGES:
            schedule.setdefault(pin, []).append((at, level))
        qsel_at, qsel_level = schedule["qsel"][0]
        for bit in (0, 1):
            session.command(f"alter @vqsel{bit}[pwl] = {level_pwl(vdd, 0, (qsel_level >> bit) & 1, qsel_at)}")
        fsel_at, fsel_level = schedule["fsel"][0]
        session.command(f"alter @vfsel[pwl] = {level_pwl(vdd, 0, fsel_level, fsel_at)}")
        (up, _), (down, _) = schedule["pd"]
        session.command(f"alter @vpd[pwl] = [ 0 0 {up:.9g} 0 {up + 10e-9:.9g} {vdd:.6g} {down:.9g} {vdd:.6g} "
                        f"{down + 10e-9:.9g} 0 ]")
        for side, phase in (("p", 0), ("n", 180)):
            session.command(f"alter @vtone{side}2[sin] = [ 0 {TONE_V} {TONE_HZ:.6g} 0 0 {phase} ]")
        session.command("save " + " ".join(SAVED))
        # the transient at ngspice's default tolerances, as every transient bench runs
        session.command("option reltol=1e-3 vntol=1e-6")
        session.command(f"tran {STEP:.3g} {END:.6g} 0 {STEP:.3g}")
        vector = {name: session.vector(name).real for name in ("time", *SAVED)}
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"modechange bench: {error}")

    time = vector["time"]
    differential = vector["outp"] - vector["outn"]
    common = (vector["outp"] + vector["outn"]) / 2
    bounds = [at for _, at, _, _ in CHANGES] + [END]
    stuck = 0
    print(f"code = {code}")
    _, before = amplitude(time, differential, bounds[0] - 2e-6, bounds[0])
    previous = float(np.mean(before))
    print(f"amplitude_start_mv = {previous * 1e3:.3f}")
    for (name, start, _, _), stop in zip(CHANGES, bounds[1:]):
        ends, values = amplitude(time, differential, start, stop)
        final_amplitude = float(np.mean(values[-2:]))
        reference = final_amplitude if name != "pdon" else 0.0
        band_of = previous if name == "pdon" else final_amplitude
        tone_us = settle_us(ends, values, reference, 0.01 * band_of, start)
        window = (time >= start) & (time <= stop)
        cm_times, cm_values = time[window], common[window]
        cm_final = float(np.mean(cm_values[cm_times >= stop - 0.5e-6]))
        cm_band = 0.01 * max(abs(cm_final), 0.1)  # 1 mV at least, for a common mode held at vss
        cm_us = settle_us(cm_times, cm_values, cm_final, cm_band, start)

        def at_end(node, stop=stop):
            return float(np.interp(stop - STEP, time, vector[node]))

        if name != "pdon":
            lock = (at_end("xdut.xip.op") - at_end("xdut.xip.on")) / (at_end("xdut.xip.tp") - at_end("xdut.xip.tn"))
            vcm = at_end("xdut.xip.vcmref")
            offsets = [abs((at_end(f"xdut.xip.{a}") + at_end(f"xdut.xip.{b}")) / 2 - vcm)
                       for a, b in (("bpp", "bpn"), ("lpp", "lpn"), ("op", "on"))]
            left = abs(lock - 1) > LOCK_TOLERANCE or max(offsets) > CM_TOLERANCE
            stuck += int(left)
            print(f"lock_{name} = {lock:.5f}")
            print(f"cm_offset_{name}_mv = {max(offsets) * 1e3:.2f}")
        print(f"amplitude_{name}_mv = {final_amplitude * 1e3:.3f}")
        print(f"settle_tone_{name}_us = {min(tone_us, 1000):.3f}")
        print(f"settle_cm_{name}_us = {min(cm_us, 1000):.3f}")
        previous = final_amplitude
    print(f"mode_change_stuck = {stuck}")


if __name__ == "__main__":
    main()
