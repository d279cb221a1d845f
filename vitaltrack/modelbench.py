"""Model bench: the model's parameters from the block benches, then model f0 against the whole IP's.

One ngspice session runs, at the corner and temperature of the run: the whole IP on its board
(the production pick at 27 C, then f0 and Q at the shipped code), and the block decks of
benches/model at that code. Every deck takes signoff's header and netlist.
"""

import math
import sys
from dataclasses import replace

import numpy as np

from . import model, trim
from .bench import ROOT, Run, deck_text, write_deck
from .netlist import subcircuits
from .ngspice import SimulationError

DECKS = ROOT / "benches/model"
NOISE_SWEEP = "dec 10 1k 100meg"
AC_SWEEP = "dec 20 1k 100meg"
OUTPUT_CONDUCTANCE_SWEEP = "lin 1 1k 1k"  # the first point of AC_SWEEP
OUTPUT_VPP = 0.1  # the specification's HD3 condition, differential
LOOP_NOISE_SWEEP = "dec 5 1k 10meg"  # the sidebands of gm noise above 3 MHz reach the output at 2 % or less
EXCESS_PHASE_HZ = {0: 2e6, 1: 1e6}  # FSEL and the f0 at which each mode's parameters are read
LEAD_SPAN_HZ = (1e6, 4e6)  # the edges of the widest response, at Q = 1, at 2.00 MHz; half at 1.00 MHz
LOAD_NODES = ("bpp", "bpn", "lpp", "lpn", "outp", "outn")
CURVE_SPAN = 0.15  # differential input, either side of zero: the largest drive, 2 A at LP, is about 0.1 V
CURVE_STEP = 0.002

# OFFSET BUDGET BY BLOCK
# Each block's share of the spread of f0 at code 16 with its mismatch alone (make offsets, 30 seeds,
# tt, 27 C, at 19f428a), taken as an offset in volts at the 50 mV step it was measured with. The
# last two rows are not loop offsets but gm tracking and capacitors, kept so that the sum is whole.
OFFSET_BUDGET_V = {
    "replica input pair": 0.0120 * 0.05,
    "replica loads and pfet cascodes": 0.0145 * 0.05,
    "replica tail and nfet cascodes": 0.0024 * 0.05,
    "error amplifier pairs": 0.0072 * 0.05,
    "error amplifier fold, tails and bias": 0.0052 * 0.05,
    "refnet ratio": 0.0023 * 0.05,
    "filter OTAs (replica-to-filter tracking)": 0.0038 * 0.05,
    "R_ref, replica cmfb, capacitors, bias, buffers": 0.0008 * 0.05,
}


def ipcore_loads(path=ROOT / "cells/ipcore.spice"):
    """ipcore's wiring on BP, LP and the outputs, with its capacitor array, as a subcircuit for the loads deck."""
    ports, body = subcircuits(path)["ipcore"]
    ground = "vss"
    if ground not in ports:
        raise ValueError("ipcore has no vss port")
    lines = []
    array = None
    for line in body:
        words = line.split("$")[0].split()
        if len(words) < 3:
            continue
        if words[-1] == "caparray":
            array = words
        elif words[0][0].lower() == "c" and set(words[1:3]) <= {*LOAD_NODES, ground} and set(words[1:3]) - {ground}:
            lines.append(" ".join(words))
    if array is None or array[1:5] != list(LOAD_NODES[:4]):
        raise ValueError("ipcore holds no caparray on BP and LP")
    ports = [*LOAD_NODES, *(node for node in array[1:-1] if node not in (*LOAD_NODES, ground)), ground]
    lines.append(" ".join(array))
    return "\n".join([f".subckt ipcore_loads {' '.join(ports)}", *lines, ".ends"]) + "\n"


class Bench:
    def __init__(self, session, folder, preamble):
        self.session, self.folder, self.preamble = session, folder, preamble

    def load(self, name, **parameters):
        """Source a deck of benches/model with the header, the netlist and the parameters given."""
        deck = self.folder / f"model_{name}.sp"
        deck.write_text(deck_text(DECKS / f"{name}.sp", self.preamble, **parameters))
        self.session.source(deck)

    def op(self, *names):
        self.session.command("op")
        return [float(self.session.vector(name)[0].real) for name in names]

    def vector(self, name):
        return self.session.vector(name)


# BLOCK BENCHES

def reference(bench, code):
    """k, V_S and VCM of the string at a code."""
    bench.load("refnet", code=code)
    vcm, sp, sn, tp, tn = bench.op("vcm", "sp", "sn", "tp", "tn")
    return (tp - tn) / (sp - sn), sp - sn, vcm


def string_resistance(bench, vcm, swing):
    bench.load("rref", vcm=vcm, swing=swing)
    current, = bench.op("vop#branch")
    return swing / abs(current)


class Core:
    """The OTA core with its ports held, on its own bias at a forced Vg."""

    UNITS = 6

    def __init__(self, bench, vcm, step):
        self.bench, self.step = bench, step
        bench.load("core", vcm=vcm, step=step)

    def set(self, source, value):
        self.bench.session.command(f"alter {source} dc = {value:.9g}")

    def set_qsel(self, qsel, vdd):
        for bit in (0, 1):
            self.set(f"vqsel{bit}", vdd * ((qsel >> bit) & 1))

    def replica_current(self):
        """Half-circuit output current of one replica unit, from an operating point or the last sweep."""
        return differential(self.bench, "vop#branch", "von#branch").real / 2 / self.UNITS

    def replica_current_at_rest(self):
        self.bench.session.command("op")
        return float(self.replica_current()[0])

    def large_signal_gm(self, vg):
        self.set("vvg", vg)
        return 2 * self.replica_current_at_rest() / self.step

    def lock(self, wanted):
        """Vg at which the replica's G(V_S) is the wanted value: a coarse sweep, then secant steps."""
        session = self.bench.session
        session.command("dc vvg 0.3 1.3 0.02")
        vg = self.bench.vector("v-sweep").real
        gm = 2 * self.replica_current() / self.step
        above = np.nonzero(gm >= wanted)[0]
        if len(above) == 0 or above[0] == 0:
            raise SimulationError(f"the replica never reaches G = {wanted * 1e6:.2f} uS between 0.3 and 1.3 V")
        low, high = vg[above[0] - 1], vg[above[0]]
        f_low, f_high = self.large_signal_gm(low) - wanted, self.large_signal_gm(high) - wanted
        for _ in range(30):
            middle = high - f_high * (high - low) / (f_high - f_low)
            f_middle = self.large_signal_gm(middle) - wanted
            if abs(f_middle) < 1e-7 * wanted:
                return middle
            low, f_low, high, f_high = high, f_high, middle, f_middle
        raise SimulationError("the Vg search did not converge")

    def sweep(self, span, step):
        """(v_id, half-circuit current of one replica unit) swept about zero; leaves the step in."""
        points = int(round(span / step))
        self.bench.session.command(f"dc vstep {-points * step:.6f} {points * step:.6f} {step}")
        drive, current = self.bench.vector("v-sweep").real, self.replica_current()
        self.set("vstep", self.step)
        return drive, current

    def small_signal_gm(self):
        """gm(0) of one replica unit: the slope at zero of a fifth-order fit over +-30 mV."""
        drive, current = self.sweep(0.03, 0.002)
        return 2 * np.polyfit(drive, current, 5)[-2]

    def loop(self, k, r_string, r_out):
        """The loop at k: Vg such that G(V_S) = k / R, then the step's error there. Returns (loop, Vg)."""
        loop = model.Loop(k=k, r_string=r_string, r_out=r_out, units=self.UNITS, step_error=0.0)
        vg = self.lock(model.large_signal_gm(loop))
        error = model.step_error(self.small_signal_gm(), self.replica_current_at_rest(), self.step)
        return replace(loop, step_error=error), vg

    def log_slope(self, vg, change=0.002):
        """d ln G / d Vg of the replica at vg; leaves Vg there."""
        above, below = self.large_signal_gm(vg + change), self.large_signal_gm(vg - change)
        return (above - below) / (2 * change) / self.large_signal_gm(vg)

    def transfer_curve(self):
        """The replica unit's transfer curve over the span that HD3 needs."""
        return self.sweep(CURVE_SPAN, CURVE_STEP)

    def admittances(self, sweep=AC_SWEEP):
        """(frequency, Y_BB, Y_LB, Y_BL, Y_LL) over the sweep: the nodal matrix of the core's BP and LP
        halves, each the current into the core over the drive."""
        session = self.bench.session
        results = {}
        for drive in ("vdbp", "vdlp"):
            for source in ("vdbp", "vdlp"):
                session.command(f"alter @{source}[acmag] = {1 if source == drive else 0}")
            session.command(f"ac {sweep}")
            results[drive] = {node: differential(self.bench, f"e{node}p#branch", f"e{node}n#branch")
                              for node in ("bp", "lp")}
        session.command("alter @vdlp[acmag] = 0")
        frequency = self.bench.vector("frequency").real
        # a branch current flows from the core into the drive
        return (frequency, -results["vdbp"]["bp"], -results["vdbp"]["lp"], -results["vdlp"]["bp"],
                -results["vdlp"]["lp"])

    def input_noise(self):
        """OTA2's input-referred differential noise, V^2/Hz, with LP freed."""
        session = self.bench.session
        for resistor in ("rlpp", "rlpn"):
            session.command(f"alter {resistor} = 1e12")
        frequency, density, _ = session.noise(f"v(lpp, lpn) vdbp {NOISE_SWEEP}")
        for resistor in ("rlpp", "rlpn"):
            session.command(f"alter {resistor} = 1e-3")
        return frequency, density


def loads(bench, vcm, bank):
    """Half-circuit admittance of BP's and LP's loads (MIM, wiring, buffer input, the FSEL bank switched
    by bank), the buffer's response and its output noise."""
    bench.load("loads", vcm=vcm, bank=bank)
    bench.session.command(f"ac {AC_SWEEP}")
    frequency = bench.vector("frequency").real
    # a branch current flows from the loads into the drive
    y_bp = -differential(bench, "ebpp#branch", "ebpn#branch")
    y_lp = -differential(bench, "elpp#branch", "elpn#branch")
    buffer = differential(bench, "outp", "outn") / differential(bench, "bpp", "bpn")
    bench.session.command("alter @vdlp[acmag] = 0")
    noise_frequency, _, noise = bench.session.noise(f"v(outp, outn) vdbp {NOISE_SWEEP}")
    return frequency, y_bp, y_lp, buffer, noise_frequency, noise


def lead_term(frequency, admittance, low=LEAD_SPAN_HZ[0], high=LEAD_SPAN_HZ[1]):
    """The w^2 coefficient of a load's conductance between two frequencies, F s."""
    omega_low, omega_high = 2 * math.pi * low, 2 * math.pi * high
    rise = at(frequency, admittance, high).real - at(frequency, admittance, low).real
    return rise / (omega_high ** 2 - omega_low ** 2)


def differential(bench, positive, negative):
    return bench.vector(positive) - bench.vector(negative)


def at(frequency, values, wanted):
    """Complex value at a frequency, interpolated in log f."""
    where = np.log(frequency)
    return complex(np.interp(math.log(wanted), where, values.real), np.interp(math.log(wanted), where, values.imag))


QSEL_DAMPING = {0: 1.0, 1: 2.0, 2: 0.5}  # QSEL and the damping OTA's size in units of gm
QSEL_NAMES = {0: "", 1: "_q1", 2: "_q4"}  # suffix of each setting's figures
FSEL_NAMES = {0: "", 1: "_1mhz"}
MODES = [(fsel, qsel) for fsel in FSEL_NAMES for qsel in QSEL_DAMPING]


def biquad_at(fsel, qsel, admittance, load, loop):
    """The model's biquad of one mode, its parameters read at that mode's f0."""
    f_read = EXCESS_PHASE_HZ[fsel]
    omega = 2 * math.pi * f_read
    frequency, _, y_lb, y_bl, y_ll = admittance[0]
    load_frequency, y_bp_loads, y_lp_loads, buffer = load[fsel][:4]
    gm_core = at(frequency, (y_bl - y_lb) / 2, f_read)
    cross = -at(frequency, (y_bl + y_lb) / 2, f_read).imag / omega
    core_lp = at(frequency, y_ll, f_read)
    loads_bp, loads_lp = at(load_frequency, y_bp_loads, f_read), at(load_frequency, y_lp_loads, f_read)
    buffer_f0 = at(load_frequency, buffer, f_read)
    scale = f_read / EXCESS_PHASE_HZ[0]
    lead = lead_term(load_frequency, y_bp_loads, LEAD_SPAN_HZ[0] * scale, LEAD_SPAN_HZ[1] * scale)
    damping = QSEL_DAMPING[qsel]
    # BP's own admittance is the core's less the damping units' gm
    core_bp = at(admittance[qsel][0], admittance[qsel][1], f_read) - damping * gm_core
    return model.Biquad(
        gm=model.loop_gm(loop),
        c_bp=(core_bp.imag + loads_bp.imag) / omega,
        c_lp=(core_lp.imag + loads_lp.imag) / omega,
        c_cross=cross,
        g_bp=core_bp.real + loads_bp.real - lead * omega ** 2,
        g_lp=core_lp.real + loads_lp.real,
        delay=-math.atan2(gm_core.imag, gm_core.real) / omega,
        buffer_gain=abs(buffer[0]),
        buffer_pole_hz=f_read / math.tan(-math.atan2(buffer_f0.imag, buffer_f0.real)),
        damping=damping,
        lead=lead,
    ), gm_core


def main():
    run = Run("model bench")
    folder, temperature, preamble = run.folder, run.temperature, run.preamble
    board = run.board()
    session = board.session
    transistors, admittance, load = {}, {}, {}
    try:
        (folder / "ipcore_loads.spice").write_text(ipcore_loads())
        preamble.append(f'.include "{folder / "ipcore_loads.spice"}"')

        # WHOLE IP, TRANSISTORS
        session.source(write_deck(folder / "whole.sp", preamble))
        _, code, _ = board.production_pick(folder)
        board.set_code(code)
        board.set_temperature(temperature)
        session.command("option keepopinfo")
        for fsel, qsel in MODES:
            board.set_fsel(fsel)
            board.set_qsel(qsel)
            transistors[fsel, qsel] = board.response()
            if (fsel, qsel) == (0, 0):
                vg_ip = float(session.vector(f"{session.last_plot('op')}.xdut.vg")[0].real)
        board.set_fsel(0)
        board.set_qsel(0)
        bench = Bench(session, folder, preamble)
        # The filter OTAs' tails sit on vgf, behind the low-pass. The tone source is the noise input
        # because it has an AC value; its choice moves no density.
        vg_frequency, _, vg_noise = session.noise(f"v(xdut.xip.vgf) vtonep1 {LOOP_NOISE_SWEEP}")

        # BLOCKS AT THE SAME CODE AND TEMPERATURE
        k_mid, _, _ = reference(bench, trim.MID_CODE)
        k, step, vcm = reference(bench, code)
        r_string = string_resistance(bench, vcm, k * step)
        core = Core(bench, vcm, step)
        # the replica's output resistance loads R_ref, so the lock is found twice
        loop, vg = core.loop(k, r_string, math.inf)
        g_out = core.admittances(OUTPUT_CONDUCTANCE_SWEEP)[4][0].real
        loop, vg = core.loop(k, r_string, 2 / (Core.UNITS * g_out))
        gm_slope = core.log_slope(vg)
        for qsel in QSEL_DAMPING:
            core.set_qsel(qsel, run.vdd)
            admittance[qsel] = core.admittances()
        core.set_qsel(0, run.vdd)
        drive, current = core.transfer_curve()
        noise_frequency, ota_noise = core.input_noise()
        loop_mid, _ = core.loop(k_mid, r_string, loop.r_out)
        for fsel in FSEL_NAMES:
            load[fsel] = loads(bench, vcm, fsel)
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"model bench: {error}")

    # PARAMETERS
    biquads, gm_core = {}, {}
    for fsel, qsel in MODES:
        biquads[fsel, qsel], gm_core[fsel] = biquad_at(fsel, qsel, admittance, load, loop)
    biquad = biquads[0, 0]
    try:
        centres = {mode: model.centre(each, model.SWEEP_HZ * EXCESS_PHASE_HZ[mode[0]] / EXCESS_PHASE_HZ[0])
                   for mode, each in biquads.items()}
        hd3 = {mode: model.hd3(each, drive, current, centres[mode][0], OUTPUT_VPP) for mode, each in biquads.items()}
    except ValueError as error:
        sys.exit(f"model bench: {error}")
    band = (noise_frequency >= model.NOISE_BAND_HZ[0]) & (noise_frequency <= model.NOISE_BAND_HZ[1])
    loop_band = vg_frequency >= model.NOISE_BAND_HZ[0]
    gm_noise = gm_slope ** 2 * vg_noise[loop_band]
    omega = 2 * math.pi * EXCESS_PHASE_HZ[0]

    print(f"code = {code}")
    print(f"window_misses = {board.window_misses}")
    print(f"k = {k:.6f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"r_ref_kohm = {r_string / 1e3:.5f}")
    print(f"vg_model_v = {vg:.5f}")
    print(f"vg_ip_v = {vg_ip:.5f}")
    print(f"step_error_pct = {loop.step_error * 100:.4f}")
    print(f"step_error_mid_pct = {loop_mid.step_error * 100:.4f}")
    print(f"gm_us = {biquad.gm * 1e6:.4f}")
    print(f"gm_core_us = {gm_core[0].real * 1e6:.4f}")
    print(f"ota_gain_db = {20 * math.log10(biquad.gm / g_out):.2f}")
    print(f"c_bp_pf = {biquad.c_bp * 1e12:.5f}")
    print(f"c_lp_pf = {biquad.c_lp * 1e12:.5f}")
    print(f"c_cross_ff = {biquad.c_cross * 1e15:.3f}")
    print(f"lead_ohm = {biquad.lead / biquad.c_bp ** 2:.2f}")
    print(f"buffer_gain_db = {20 * math.log10(biquad.buffer_gain):.3f}")
    print(f"buffer_pole_mhz = {biquad.buffer_pole_hz / 1e6:.3f}")
    print(f"excess_phase_deg = {math.degrees(omega * biquad.delay):.4f}")
    print(f"f0_ideal_mhz = {model.ideal_f0(biquad) / 1e6:.6f}")
    print(f"gm_offset_sigma_pct = {model.gm_error_sigma(OFFSET_BUDGET_V, step) * 100:.3f}")
    print(f"gm_noise_ppm = {model.integrated(vg_frequency[loop_band], gm_noise) * 1e6:.3f}")
    for (fsel, qsel), each in biquads.items():
        name = FSEL_NAMES[fsel] + QSEL_NAMES[qsel]
        (f0_model, q_model, _), (f0_ip, q_ip, _) = centres[fsel, qsel], transistors[fsel, qsel]
        _, _, _, _, buffer_noise_frequency, buffer_noise = load[fsel]
        density = model.output_noise_density(each, noise_frequency[band], ota_noise[band],
                                             np.interp(noise_frequency[band], buffer_noise_frequency, buffer_noise))
        print(f"c_bp{name}_pf = {each.c_bp * 1e12:.5f}")
        print(f"c_lp{name}_pf = {each.c_lp * 1e12:.5f}")
        print(f"f0_model{name}_mhz = {f0_model / 1e6:.6f}")
        print(f"f0_ip{name}_mhz = {f0_ip / 1e6:.6f}")
        print(f"f0{FSEL_NAMES[fsel]}_err_pct = {(f0_model / f0_ip - 1) * 100:.4f}")
        print(f"q_model{name} = {q_model:.5f}")
        print(f"q_ip{name} = {q_ip:.5f}")
        print(f"q_err{name}_pct = {(q_model / q_ip - 1) * 100:.4f}")
        own_noise = model.integrated(noise_frequency[band], density)
        loop_noise = model.loop_share(each, f0_model, vg_frequency[loop_band], gm_noise, OUTPUT_VPP)
        print(f"noise{name}_uv = {own_noise * 1e6:.3f}")
        print(f"loop_noise{name}_uv = {loop_noise * 1e6:.4f}")
        print(f"loop_noise_ratio{name} = {loop_noise / own_noise:.4f}")
        print(f"hd3{name}_dbc = {hd3[fsel, qsel]:.2f}")


if __name__ == "__main__":
    main()
