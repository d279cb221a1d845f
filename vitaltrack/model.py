"""Model of the band-pass: f0 and Q, gm error from offset, output noise and HD3.

Every voltage and current below is of one side of the differential half-circuit, so an OTA's
gm is both its differential transconductance and its half-circuit one. The derivations are in
the design notes, section Model.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from .response import f0_and_q

SWEEP_HZ = np.logspace(np.log10(600e3), np.log10(7e6), 107)  # the benches' "ac dec 100 600k 7meg"
NOISE_BAND_HZ = (1e3, 100e6)


def parallel(first, second):
    return 1 / (1 / first + 1 / second)


# GM FROM THE LOOP

@dataclass(frozen=True)
class Loop:
    k: float  # V_T / V_S of the reference string at the code
    r_string: float  # R_ref from op to on, ohm
    r_out: float  # differential output resistance of the replica units in parallel, ohm
    units: int  # replica units into R_ref
    step_error: float  # gm(0) / G(V_S) - 1 of a replica unit at the lock


def loop_resistance(loop):
    """R of one replica unit: the units share R_ref, and each output carries half of it."""
    return loop.units / 2 * parallel(loop.r_string, loop.r_out)


def large_signal_gm(loop):
    """The loop holds G(V_S) * V_S * R = V_T, so G(V_S) = k / R."""
    return loop.k / loop_resistance(loop)


def loop_gm(loop):
    """Small-signal gm of every OTA on Vg: the large-signal G corrected by the step's error."""
    return large_signal_gm(loop) * (1 + loop.step_error)


def step_error(gm_small, current_at_step, step):
    """gm(0) / G(V_S) - 1, where G(V_S) = 2 I(V_S) / V_S for a half-circuit current I."""
    return gm_small * step / (2 * current_at_step) - 1


# BIQUAD

@dataclass(frozen=True)
class Biquad:
    gm: float  # every OTA, S
    c_bp: float  # BP node to ground, per side, F
    c_lp: float  # LP node to ground, per side, F
    c_cross: float  # cross term of the nodal matrix between BP and LP: same side less the other, F
    g_bp: float  # BP node conductance besides the damping OTA, S
    g_lp: float  # LP node conductance, S
    delay: float  # excess delay of each OTA's gm, s
    buffer_gain: float  # output buffer at low frequency
    buffer_pole_hz: float  # the buffer's pole into its pads
    damping: float = 1.0  # OTA1 and OTA3 in units of gm: 1 at Q = 2, 2 at Q = 1, 1/2 at Q = 4
    lead: float = 0.0  # R C^2 of C2 behind its lead resistor, F s: BP's conductance rises as w^2 lead


def transconductance(biquad, s):
    """gm with its excess phase, a pure delay."""
    return biquad.gm * np.exp(-s * biquad.delay)


def node_admittances(biquad, s):
    """(Y_BP, Y_LP): Y_BP holds the damping OTA, whose input is its own output.

    c_bp and c_lp include c_cross, as the diagonal of a nodal matrix does. A capacitor C behind a
    resistor R gives s C / (1 + s R C), about s C - s^2 R C^2, so the lead term is a conductance that
    grows as the square of frequency.
    """
    gm = transconductance(biquad, s)
    y_bp = s * biquad.c_bp + biquad.g_bp - s * s * biquad.lead + biquad.damping * gm
    return y_bp, s * biquad.c_lp + biquad.g_lp


def cross_admittances(biquad, s):
    """(Y_BL, Y_LB): OTA4 from LP into BP, inverted, and OTA2 from BP into LP, each beside c_cross."""
    gm = transconductance(biquad, s)
    return gm - s * biquad.c_cross, -gm - s * biquad.c_cross


def determinant(biquad, s):
    """Of the node equations Y_BP V_BP + Y_BL V_LP = I_BP and Y_LB V_BP + Y_LP V_LP = I_LP."""
    y_bp, y_lp = node_admittances(biquad, s)
    y_bl, y_lb = cross_admittances(biquad, s)
    return y_bp * y_lp - y_bl * y_lb


def buffer_response(biquad, frequency):
    return biquad.buffer_gain / (1 + 1j * np.asarray(frequency) / biquad.buffer_pole_hz)


def band_pass(biquad, frequency):
    """V(OUT) / V(IN): OTA1 drives BP, OTA2 BP to LP, OTA4 LP back onto BP, OTA3 damps BP."""
    s = 2j * np.pi * np.asarray(frequency)
    _, y_lp = node_admittances(biquad, s)
    into_bp = biquad.damping * transconductance(biquad, s)
    return into_bp * y_lp / determinant(biquad, s) * buffer_response(biquad, frequency)


def centre(biquad, frequency=SWEEP_HZ):
    """(f0, Q, peak gain), found as the transistor benches find them: geometric mean of the -3 dB edges."""
    return f0_and_q(frequency, np.abs(band_pass(biquad, frequency)))


def ideal_f0(biquad):
    """gm / (2 pi sqrt(C_BP C_LP)), the design equation."""
    return biquad.gm / (2 * math.pi * math.sqrt(biquad.c_bp * biquad.c_lp))


# GM ERROR FROM OFFSET

def gm_error_sigma(offsets_v, step):
    """Sigma of gm before trim: each block's input-referred offset over the step, summed in power."""
    return math.sqrt(sum(offset ** 2 for offset in offsets_v.values())) / step


# OUTPUT NOISE

def output_noise_density(biquad, frequency, ota_noise, buffer_noise):
    """Differential output noise, V^2/Hz.

    ota_noise is one OTA's input-referred differential noise (V^2/Hz) at frequency, and acts as
    a current gm e/2 a side. OTA1, OTA3 and OTA4 inject into BP, through Y_LP / D, and OTA2 into
    LP, through -Y_BL / D. OTA1 and OTA3 are each damping units of one OTA's noise.
    buffer_noise is the buffers' own output noise.
    """
    gm = transconductance(biquad, 2j * np.pi * np.asarray(frequency))
    into_bp, into_lp = bp_response(biquad, frequency, 1, 0), bp_response(biquad, frequency, 0, 1)
    sources_at_bp = 2 * biquad.damping + 1
    filter_noise = np.abs(gm) ** 2 * ota_noise * (sources_at_bp * np.abs(into_bp) ** 2 + np.abs(into_lp) ** 2)
    return filter_noise * np.abs(buffer_response(biquad, frequency)) ** 2 + buffer_noise


def tone(biquad, f0, output_vpp):
    """Half-circuit phasors (input, BP, LP) of a tone at f0 of output_vpp differential at the output."""
    s = 2j * np.pi * f0
    gm = transconductance(biquad, s)
    _, y_lp = node_admittances(biquad, s)
    _, y_lb = cross_admittances(biquad, s)
    bp = output_vpp / 4 / abs(buffer_response(biquad, f0))
    return bp * determinant(biquad, s) / (biquad.damping * gm * y_lp), bp, -y_lb * bp / y_lp


def bp_response(biquad, frequency, into_bp, into_lp):
    """V_BP of currents injected at BP and LP, from the node equations."""
    s = 2j * np.pi * np.asarray(frequency)
    _, y_lp = node_admittances(biquad, s)
    y_bl, _ = cross_admittances(biquad, s)
    return (into_bp * y_lp - y_bl * into_lp) / determinant(biquad, s)


def loop_share(biquad, f0, modulation_hz, gm_noise, output_vpp):
    """rms differential output noise that relative gm noise puts on a tone at f0 of output_vpp.

    gm_noise is the density (1/Hz) of d = dgm / gm at modulation_hz. Every OTA carries
    gm (1 + d) times its input, so d injects d times the tone's OTA currents at BP and LP, and
    each modulation frequency fm leaves sidebands at f0 +- fm through the node equations. For a
    slow d this is a phase of 2Q radians per unit of d at f0, with no change of magnitude.
    """
    source, bp, lp = tone(biquad, f0, output_vpp)
    gm = transconductance(biquad, 2j * np.pi * f0)
    into_bp, into_lp = gm * (biquad.damping * (source - bp) - lp), gm * bp
    modulation = np.asarray(modulation_hz)
    power = 0.0
    for side in (f0 + modulation, f0 - modulation):
        power = power + np.abs(bp_response(biquad, side, into_bp, into_lp) * buffer_response(biquad, side)) ** 2
    # d cos(wm t) puts d/2 on each sideband; the factor 2 is the differential output
    return 2 * integrated(modulation, np.asarray(gm_noise) / 4 * power)


def integrated(frequency, density):
    """rms of a density over its frequency points, trapezoids in f."""
    return math.sqrt(float(np.trapezoid(density, frequency)))


# HD3

def harmonic_current(curve_v, curve_a, amplitude, order=3):
    """Fourier term of a half-circuit output current i(v_id) driven by v_id = 2 A cos(theta)."""
    theta = np.linspace(0, np.pi, 721)
    drive = 2 * amplitude * np.cos(theta)
    if np.max(np.abs(drive)) > max(abs(curve_v[0]), abs(curve_v[-1])):
        raise ValueError(f"the transfer curve ends before {2 * amplitude * 1e3:.0f} mV")
    current = np.interp(drive, curve_v, curve_a)
    return 2 / np.pi * float(np.trapezoid(current * np.cos(order * theta), theta))


def hd3(biquad, curve_v, curve_a, f0, output_vpp):
    """Third harmonic over the fundamental at the output, for a tone at f0 of output_vpp differential.

    Each OTA's third-harmonic current follows from its input phasor V = A e^(j phi) as
    c3(A) e^(j 3 phi). They are injected into the node equations at 3 f0: OTA1 and OTA3 and OTA4 at
    BP (the last two inverted), OTA2 at LP.
    """
    source, bp, lp = tone(biquad, f0, output_vpp)

    def third(phasor):
        return harmonic_current(curve_v, curve_a, abs(phasor)) * np.exp(3j * np.angle(phasor))

    into_bp = biquad.damping * (third(source) - third(bp)) - third(lp)
    bp3 = bp_response(biquad, 3 * f0, into_bp, third(bp))
    ratio = abs(bp3) * abs(buffer_response(biquad, 3 * f0)) / (abs(bp) * abs(buffer_response(biquad, f0)))
    return 20 * math.log10(ratio)


# TRIM LAW

def f0_at_code(f0_measured, ratio_measured, ratio_wanted, step_error_measured):
    """f0 at another tap ratio, with the step's error following the overdrive.

    f0 is proportional to k (1 + eps), and eps to 1 / Vov^2, so to 1 / f0^2 at a fixed
    process. The fixed point converges in a few rounds, because eps is about a percent.
    """
    f0 = f0_measured * ratio_wanted / ratio_measured
    for _ in range(20):
        eps = step_error_measured * (f0_measured / f0) ** 2
        f0 = f0_measured * ratio_wanted / ratio_measured * (1 + eps) / (1 + step_error_measured)
    return f0
