import math

import numpy as np
import pytest

from vitaltrack import model
from vitaltrack.modelbench import Bench, ipcore_loads, lead_term


def ideal(**changes):
    values = dict(gm=50e-6, c_bp=8e-12, c_lp=2e-12, c_cross=0.0, g_bp=0.0, g_lp=0.0, delay=0.0,
                  buffer_gain=1.0, buffer_pole_hz=1e12)
    values.update(changes)
    return model.Biquad(**values)


def test_loop_gm_is_k_over_r():
    loop = model.Loop(k=1.0, r_string=6633.0, r_out=math.inf, units=6, step_error=0.0)
    assert model.loop_resistance(loop) == pytest.approx(19899.0)
    assert model.loop_gm(loop) == pytest.approx(1 / 19899.0)
    assert model.loop_gm(model.Loop(1.2, 6633.0, math.inf, 6, 0.01)) == pytest.approx(1.2 * 1.01 / 19899.0)
    assert model.loop_gm(model.Loop(1.0, 6633.0, 6633.0, 6, 0.0)) == pytest.approx(2 / 19899.0)


def test_step_error_of_a_cubic_curve():
    a, b, step = 25e-6, 1e-3, 0.05
    current = a * step - b * step ** 3
    assert model.step_error(2 * a, current, step) == pytest.approx(a / (a - b * step ** 2) - 1)
    assert model.step_error(2 * a, a * step, step) == pytest.approx(0.0)


def test_harmonic_current_of_a_cubic_curve():
    a, b, amplitude = 25e-6, -2e-4, 0.04
    voltage = np.linspace(-0.25, 0.25, 501)
    current = a * voltage + b * voltage ** 3
    assert model.harmonic_current(voltage, current, amplitude) == pytest.approx(2 * b * amplitude ** 3, rel=1e-3)
    assert model.harmonic_current(voltage, current, amplitude, order=1) == pytest.approx(
        2 * a * amplitude + 6 * b * amplitude ** 3, rel=1e-4)
    with pytest.raises(ValueError):
        model.harmonic_current(voltage, current, 0.2)


def test_ideal_biquad_gives_the_design_equations():
    biquad = ideal()
    f0, q, peak = model.centre(biquad)
    assert f0 == pytest.approx(50e-6 / (2 * math.pi * 4e-12), rel=2e-3)
    assert model.ideal_f0(biquad) == pytest.approx(50e-6 / (2 * math.pi * 4e-12))
    assert q == pytest.approx(2.0, rel=5e-3)
    assert peak == pytest.approx(1.0, rel=2e-3)
    assert model.centre(ideal(c_lp=8e-12))[:2] == pytest.approx((f0 / 2, 1.0), rel=5e-3)


def test_excess_phase_raises_q_and_gain_loss_lowers_it():
    q = model.centre(ideal())[1]
    assert model.centre(ideal(delay=3e-9))[1] > 1.05 * q
    assert model.centre(ideal(g_lp=1e-6))[1] < q


def test_noise_at_f0_is_seven_times_one_input():
    biquad = ideal()
    f0 = model.ideal_f0(biquad)
    density = model.output_noise_density(biquad, np.array([f0]), np.array([1e-16]), np.array([0.0]))
    assert density[0] == pytest.approx(7e-16, rel=1e-6)
    assert model.integrated(np.array([0.0, 1.0, 2.0]), np.array([4.0, 4.0, 4.0])) == pytest.approx(math.sqrt(8))


def test_hd3_grows_as_the_square_of_the_swing():
    voltage = np.linspace(-0.25, 0.25, 501)
    current = 25e-6 * voltage - 2e-4 * voltage ** 3
    biquad = ideal()
    f0 = model.centre(biquad)[0]
    small = model.hd3(biquad, voltage, current, f0, 0.05)
    large = model.hd3(biquad, voltage, current, f0, 0.1)
    assert large - small == pytest.approx(12.04, abs=0.3)
    assert large < -20


def test_gm_error_from_offsets():
    assert model.gm_error_sigma({"a": 3e-3, "b": 4e-3}, 0.05) == pytest.approx(0.1)


def test_loop_share_is_a_phase_of_2q_for_slow_gm_noise():
    biquad = ideal()
    f0 = model.ideal_f0(biquad)
    slow, fast = np.array([1.0, 2.0]), np.array([5e6, 5e6 + 1.0])
    density = np.array([1e-6, 1e-6])  # 1e-3 rms of relative gm in the band
    expected = 0.1 / (2 * math.sqrt(2)) * 4 * 1e-3
    assert model.loop_share(biquad, f0, slow, density, 0.1) == pytest.approx(expected, rel=1e-3)
    assert model.loop_share(biquad, f0, slow, 4 * density, 0.1) == pytest.approx(2 * expected, rel=1e-3)
    assert model.loop_share(biquad, f0, fast, density, 0.1) < 0.1 * expected


def test_law_without_step_error_is_proportional():
    assert model.f0_at_code(2e6, 1.0, 1.1, 0.0) == pytest.approx(2.2e6)
    assert model.f0_at_code(2e6, 1.0, 1.1, 0.01) < 2.2e6


def test_loads_come_from_ipcore(tmp_path):
    text = ipcore_loads()
    assert text.splitlines()[-2].split()[-1] == "caparray"
    assert text.splitlines()[0].split()[:8] == [".subckt", "ipcore_loads", "bpp", "bpn", "lpp", "lpn", "outp", "outn"]
    broken = tmp_path / "ipcore.spice"
    broken.write_text(".subckt ipcore bpp bpn lpp lpn outp outn vss\ncw bpp vss 30f\n.ends\n")
    with pytest.raises(ValueError):
        ipcore_loads(broken)


class Recorder:
    def source(self, path):
        self.text = path.read_text()


def test_deck_parameters_are_set_and_unknown_ones_refused(tmp_path):
    session = Recorder()
    bench = Bench(session, tmp_path, ['.include "header.spice"'])
    bench.load("rref", vcm=0.88, swing=0.051)
    lines = session.text.splitlines()
    assert lines[1] == '.include "header.spice"'
    assert ".param vcm=0.88 swing=0.051" in lines
    with pytest.raises(ValueError):
        bench.load("rref", vcm=0.9, gain=2)


def test_damping_sets_q_and_keeps_f0_and_gain():
    frequency = np.logspace(np.log10(300e3), np.log10(14e6), 400)
    for damping, wanted_q in ((1.0, 2.0), (2.0, 1.0), (0.5, 4.0)):
        f0, q, peak = model.centre(ideal(damping=damping), frequency)
        assert f0 == pytest.approx(50e-6 / (2 * math.pi * 4e-12), rel=2e-3)
        assert q == pytest.approx(wanted_q, rel=1e-2)
        assert peak == pytest.approx(1.0, rel=1e-2)


def test_noise_of_the_damping_units_scales_with_them():
    frequency = np.array([1.99e6])
    density = [model.output_noise_density(ideal(damping=damping), frequency, np.array([1e-16]), np.array([0.0]))[0]
               for damping in (0.5, 1.0, 2.0)]
    assert density[0] > density[1] > density[2]


def test_lead_term_is_a_series_resistor_to_first_order():
    resistance, capacitance = 450.0, 8e-12
    frequency = np.logspace(5, 8, 301)
    s = 2j * np.pi * frequency
    series = s * capacitance / (1 + s * resistance * capacitance)
    lead = lead_term(frequency, series)
    assert lead == pytest.approx(resistance * capacitance ** 2, rel=0.02)
    y_bp, _ = model.node_admittances(ideal(c_bp=capacitance, gm=0.0, lead=lead), 2j * np.pi * 2e6)
    assert y_bp.real == pytest.approx(series[np.argmin(abs(frequency - 2e6))].real, rel=0.05)
    assert lead_term(frequency, s * capacitance) == pytest.approx(0.0, abs=1e-30)
