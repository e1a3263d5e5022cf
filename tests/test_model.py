"""Equation model tests"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import distia_model as model  # noqa: E402

Q = 1.602176634e-19
SILENT = model.Spectrum(white=0.0, flicker=0.0, alpha=1.0)


def near(expected, rel=1e-9):
    """pytest.approx by relative error alone.

    Its default absolute tolerance of 1e-12 would pass any noise density here,
    which are all below 1e-20, so it is set to zero.
    """
    return pytest.approx(expected, rel=rel, abs=0)


def typical(**changes):
    """Parameters at typical values of the circuit, with `changes` applied."""
    parameters = model.Parameters(
        r=3e6, a_ls=0.886, g_m1=2.4e-6, c_in=0.2e-12, c_d=140e-15,
        c1=0.5e-12, c2=24.7e-12, c_fb=0.3e-12, gbw=5e6, a0=7000.0, r_pr=40e9,
        a_buf=0.88, f_buf=3.5e6, i_bias=80e-9, g_rd_gate=1e-7,
        rd_noise=model.Spectrum(white=1e-30, flicker=1e-26, alpha=1.0),
        sink_noise=model.Spectrum(white=5e-31, flicker=2e-26, alpha=1.0),
        ota_noise=model.Spectrum(white=1e-14, flicker=1e-10, alpha=1.0),
        vrd_noise=model.Spectrum(white=1e-14, flicker=1e-10, alpha=1.0),
        vcg_noise=model.Spectrum(white=1e-14, flicker=1e-12, alpha=1.0),
    )
    return dataclasses.replace(parameters, **changes)


def isolated(**changes):
    """Typical parameters with every pole and the pseudo-resistor's high-pass pushed far away."""
    far = dict(g_m1=1e3, c_d=1e-30, gbw=1e15, a0=1e15, f_buf=1e15, r_pr=1e30)
    far.update(changes)
    return typical(**far)


def quiet(**changes):
    """Typical parameters with every noise source off, then `changes` applied."""
    off = dict(rd_noise=SILENT, sink_noise=SILENT, ota_noise=SILENT, vrd_noise=SILENT,
               vcg_noise=SILENT, i_bias=0.0, i_dark=0.0)
    off.update(changes)
    return typical(**off)


def drain_capacitance(pole, r=3e6):
    return 1 / (2 * math.pi * r * pole)


def input_transconductance(pole, capacitance=1.2e-12):
    return 2 * math.pi * pole * capacitance


# Spectrum

def test_spectrum_on_numbers_and_arrays():
    spectrum = model.Spectrum(white=1e-30, flicker=1e-26, alpha=1.0)
    assert spectrum(1e4) == near(2e-30)
    values = spectrum(np.array([1e2, 1e4, 1e6]))
    assert values == near([1.01e-28, 2e-30, 1.01e-30])


# Poles

def test_input_pole_by_hand():
    # 2.4 uS over 2 pi 1.2 pF
    assert model.input_pole(typical()) == near(318_309.9, rel=1e-5)


def test_drain_pole_by_hand():
    # 1 over 2 pi 3 MOhm 140 fF
    assert model.drain_pole(typical()) == near(378_940.3, rel=1e-5)


def test_feedback_factor():
    assert model.feedback_factor(typical()) == near(0.5 / 25.5)


def test_bandwidth_of_the_drain_pole_alone():
    parameters = isolated(c_d=140e-15)
    expected = 1 / (2 * math.pi * 3e6 * 140e-15)
    assert model.bandwidth(parameters) == near(expected, rel=0.005)


def test_bandwidth_of_the_input_pole_alone():
    parameters = isolated(g_m1=input_transconductance(200e3))
    assert model.bandwidth(parameters) == near(200e3, rel=0.005)


def test_bandwidth_takes_the_lower_of_two_far_poles_in_both_orders():
    low, high = 50e3, 5e6
    first = isolated(g_m1=input_transconductance(low), c_d=drain_capacitance(high))
    second = isolated(g_m1=input_transconductance(high), c_d=drain_capacitance(low))
    assert model.bandwidth(first) == near(low, rel=0.005)
    assert model.bandwidth(second) == near(low, rel=0.005)


def test_bandwidth_of_two_equal_poles():
    pole = 200e3
    parameters = isolated(g_m1=input_transconductance(pole), c_d=drain_capacitance(pole))
    expected = pole * math.sqrt(math.sqrt(2) - 1)
    assert model.bandwidth(parameters) == near(expected, rel=0.005)


def test_bandwidth_of_the_ota_stage_alone():
    parameters = isolated(gbw=5e6, a0=7000.0)
    beta = 0.5 / 25.5
    expected = 5e6 * beta * (1 + 1 / (7000 * beta))
    assert model.bandwidth(parameters) == near(expected, rel=0.005)


def test_bandwidth_of_the_buffer_alone():
    assert model.bandwidth(isolated(f_buf=3.5e6)) == near(3.5e6, rel=0.005)


def test_bandwidth_needs_a_pole_below_1_ghz():
    with pytest.raises(model.ModelError, match="within"):
        model.bandwidth(isolated())


# Gain

def test_midband_transimpedance():
    parameters = isolated(a0=7000.0)
    beta = 0.5 / 25.5
    expected = 3e6 * 0.886 * (1 + 25.0 / 0.5) / (1 + 1 / (7000 * beta)) * 0.88
    zt = model.transimpedance(parameters, 1e3)
    assert abs(zt) == near(expected, rel=1e-3)
    assert zt.real > 0


def test_midband_gain_of_the_ota_stage():
    parameters = typical(r_pr=1e30, gbw=1e15)
    beta = 0.5 / 25.5
    expected = (1 + 25.0 / 0.5) / (1 + 1 / (7000 * beta))
    assert abs(model.closed_loop_gain(parameters, 1e3)) == near(expected, rel=1e-4)


def test_second_ota_pole_shapes_the_loop():
    beta = 0.5 / 25.5
    pole = 100e3
    parameters = isolated(a0=1e9, gbw=pole / beta, f_ota2=pole)

    # Loop gain at the second pole is 1/(j (1 + j)), so beta G there is its loop factor, -j
    loop = 1 / (1j * (1 + 1j))
    expected = abs(loop / (1 + loop))
    assert expected == near(1.0, rel=1e-9)
    assert abs(model.closed_loop_gain(parameters, pole)) * beta == near(expected, rel=1e-3)

    # At twice the pole the loop gain is 1/(2 j (1 + 2 j))
    loop = 1 / (2j * (1 + 2j))
    assert abs(model.closed_loop_gain(parameters, 2 * pole)) * beta == near(abs(loop / (1 + loop)), rel=1e-3)


def test_second_ota_pole_far_away_leaves_one_pole():
    beta = 0.5 / 25.5
    one = isolated(a0=1e9, gbw=100e3 / beta)
    two = isolated(a0=1e9, gbw=100e3 / beta, f_ota2=1e12)
    assert abs(model.closed_loop_gain(two, 100e3)) == near(abs(model.closed_loop_gain(one, 100e3)), rel=1e-4)
    assert abs(model.closed_loop_gain(one, 100e3)) * beta == near(1 / math.sqrt(2), rel=1e-3)


def test_pseudo_resistor_high_pass_at_100_hz():
    r_pr = 1 / (2 * math.pi * 100.0 * 0.5e-12)
    parameters = isolated(r_pr=r_pr)
    midband = abs(model.transimpedance(parameters, 100e3))
    assert abs(model.transimpedance(parameters, 100.0)) / midband == near(1 / math.sqrt(2), rel=0.02)


def test_pseudo_resistor_leaves_a_unity_gain_at_dc():
    parameters = isolated(r_pr=40e9)
    assert abs(model.closed_loop_gain(parameters, 1e-6)) == near(1.0, rel=1e-3)


def test_buffer_pole():
    parameters = typical()
    assert abs(model.buffer_gain(parameters, 3.5e6)) == near(0.88 / math.sqrt(2))
    assert model.buffer_gain(parameters, 1.0) == near(0.88, rel=1e-6)


# Phase departure

def test_phase_departure_of_one_low_pass_pole():
    pole = 20e3
    parameters = isolated(c_d=drain_capacitance(pole))
    expected = math.degrees(math.atan(5e3 / pole) - math.atan(1e3 / pole))
    assert model.phase_departure(parameters) == pytest.approx(expected, abs=0.1)


def test_phase_departure_picks_the_high_pass_edge():
    # The high-pass at 30 Hz leads at 100 Hz by more than the far low-pass lags at 5 kHz
    r_pr = 1 / (2 * math.pi * 30.0 * 0.5e-12)
    parameters = isolated(r_pr=r_pr, c2=1e-6)
    expected = math.degrees(math.atan(30.0 / 100.0) - math.atan(30.0 / 1e3))
    assert model.phase_departure(parameters) == pytest.approx(expected, abs=0.1)


def test_phase_departure_across_the_wrap():
    # Four poles at 300 Hz: phase is -4 atan(f / 300 Hz), which passes -180 degrees at 300 Hz
    pole = 300.0
    beta = 0.5 / 25.5
    parameters = isolated(g_m1=input_transconductance(pole), c_d=drain_capacitance(pole),
                          gbw=pole / beta, f_buf=pole)
    frequency = np.logspace(2, math.log10(5e3), 200)
    raw = np.degrees(np.angle(model.transimpedance(parameters, frequency)))
    assert raw.max() - raw.min() > 300

    def phase(f):
        return -4 * math.degrees(math.atan(f / pole))

    # The departure is largest at 100 Hz, above 180 degrees
    expected = max(abs(phase(f) - phase(1e3)) for f in (100.0, 5e3))
    assert expected > 200
    assert model.phase_departure(parameters) == pytest.approx(expected, abs=0.1)


# Noise terms

def test_terms_are_named_in_order():
    assert list(model.TERMS) == ["rd", "sink", "ota", "capacitance", "vrd", "dark"]
    assert model.SPECTRUM_HEADER == "frequency_hz total rd sink ota capacitance vrd dark"


def test_terms_add_in_power():
    flat = model.Spectrum(white=1e-28, flicker=0.0, alpha=1.0)
    one = quiet(rd_noise=flat)
    two = quiet(rd_noise=flat, sink_noise=flat)
    assert model.input_noise(one, 1e3) == near(1e-14)
    assert model.input_noise(two, 1e3) == near(math.sqrt(2) * 1e-14)


def test_ota_term_scales_as_one_over_r_squared():
    parameters = typical()
    expected = (1e-14 + 1e-10 / 5e3) / (3e6 * 0.886) ** 2
    assert model.ota_term(parameters, 5e3) == near(expected)
    doubled = typical(r=6e6)
    assert model.ota_term(doubled, 5e3) == near(model.ota_term(parameters, 5e3) / 4)


def test_capacitance_term_grows_as_frequency_squared():
    parameters = typical(vcg_noise=model.Spectrum(white=1e-14, flicker=0.0, alpha=1.0))
    low = model.capacitance_term(parameters, 1e3)
    assert model.capacitance_term(parameters, 1e4) == near(100 * low)

    # Check the value by hand
    gate_voltage = 2 * Q * 80e-9 / 2.4e-6**2 + 1e-14
    assert low == near(gate_voltage * (2 * math.pi * 1e3 * 1.2e-12) ** 2)


def test_vrd_term():
    parameters = typical()
    assert model.vrd_term(parameters, 1e3) == near(1e-14 * (1e-14 + 1e-10 / 1e3))


def test_rd_and_sink_terms_pass_their_spectra():
    parameters = typical()
    assert model.rd_term(parameters, 100.0) == near(1e-30 + 1e-28)
    assert model.sink_term(parameters, 100.0) == near(5e-31 + 2e-28)


def test_dark_term_is_shot_noise_in_the_shape_of_f():
    parameters = typical()
    values = model.dark_term(parameters, np.array([10.0, 1e3, 1e5]))
    assert values.shape == (3,)
    assert values == near([2 * Q * 100e-12] * 3)


# Integrated noise

def test_integral_of_a_flat_spectrum():
    parameters = quiet(i_dark=100e-12)
    expected = math.sqrt(2 * Q * 100e-12 * (10e3 - 10.0))
    assert model.integrated_noise(parameters) == near(expected, rel=0.005)


def test_integral_of_a_pure_flicker_spectrum():
    parameters = quiet(rd_noise=model.Spectrum(white=0.0, flicker=1e-24, alpha=1.0))
    expected = math.sqrt(1e-24 * math.log(10e3 / 10.0))
    assert model.integrated_noise(parameters) == near(expected, rel=0.005)


def test_integral_over_another_band():
    parameters = quiet(i_dark=100e-12)
    expected = math.sqrt(2 * Q * 100e-12 * (5e3 - 100.0))
    assert model.integrated_noise(parameters, low=100.0, high=5e3) == near(expected, rel=0.005)


# Spectrum fit

def test_fit_recovers_a_synthetic_spectrum():
    frequency = np.logspace(1, 5, 41)
    density = 1e-30 + 1e-26 / frequency**1.1
    fit = model.fit_spectrum(frequency, density)
    assert fit.white == near(1e-30, rel=0.05)
    assert fit.flicker == near(1e-26, rel=0.05)
    assert fit.alpha == pytest.approx(1.1, abs=0.05)


def test_fit_of_a_flat_spectrum_has_no_flicker():
    frequency = np.logspace(1, 5, 41)
    fit = model.fit_spectrum(frequency, np.full_like(frequency, 3e-30))
    assert fit.white == near(3e-30)
    assert fit.flicker == 0.0
    assert fit.alpha == 1.0


@pytest.mark.parametrize("frequency, density, message", [
    ([10, 100, 1e3, 1e4, 1e5], [1.0] * 5, "at least 6"),
    ([10, 100, 1e3, 1e4, 1e5, 1e6], [1.0, float("nan"), 1.0, 1.0, 1.0, 1.0], "not finite"),
    ([10, 100, 1e3, 1e4, 1e5, 1e6], [1.0, 1.0, -1.0, 1.0, 1.0, 1.0], "not positive"),
    ([1e6, 1e5, 1e4, 1e3, 100, 10], [1.0] * 6, "do not rise"),
])
def test_fit_refuses_garbled_input(frequency, density, message):
    with pytest.raises(model.ModelError, match=message):
        model.fit_spectrum(frequency, density)


# Figures and table

def test_figures_hold_every_name_and_shares_add_to_100():
    result = model.figures(typical())
    names = ["zt_5k_mohm", "bw_khz", "phase_dev_deg", "in_5k_fa", "in_1k_fa", "in_int_pa",
             "f_in_khz", "f_d_khz", "gain_midband"]
    shares = [f"share_5k_{name}_pct" for name in model.TERMS]
    assert list(result) == names + shares
    assert sum(result[name] for name in shares) == near(100.0)
    assert result["f_d_khz"] == near(378.9403, rel=1e-5)
    assert result["in_5k_fa"] == near(1e15 * model.input_noise(typical(), 5e3))


def test_spectrum_table_columns():
    parameters = typical()
    frequency = np.array([100.0, 1e3, 5e3])
    table = model.spectrum_table(parameters, frequency)
    assert table.shape == (3, 8)
    assert table[:, 0] == near(frequency)
    assert table[:, 1] == near(np.sqrt(np.sum(table[:, 2:] ** 2, axis=1)))
    assert table[:, 4] == near(np.sqrt(model.ota_term(parameters, frequency)))
