"""Model bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


# Figures printed by a deck

def test_last_value_of_each_figure_is_taken():
    text = (CASES / "model_deck_good.log").read_text()
    values = bench.parse_figures(text, ["r", "a_ls", "g_m1"], "front")
    assert values == {"r": 2.9504e6, "a_ls": 0.8830165, "g_m1": 2.304287e-06}


def test_missing_figure_fails_and_names_it():
    text = (CASES / "model_deck_good.log").read_text()
    with pytest.raises(bench.BenchError, match="printed no figure c_d"):
        bench.parse_figures(text, ["r", "c_d"], "front")


def test_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.parse_figures("r = 2.9e+06\nc_d = 1.3e-13x\n", ["r", "c_d"], "front")
    with pytest.raises(bench.BenchError, match="c_d = nan"):
        bench.parse_figures("c_d = nan\n", ["c_d"], "front")


def test_fallback_operating_point_fails():
    text = (CASES / "model_deck_fallback.log").read_text()
    with pytest.raises(bench.BenchError, match="Transient op started"):
        bench.check_log(text, "front")
    bench.check_log((CASES / "model_deck_good.log").read_text(), "front")


# Noise records

def test_noise_record_is_squared(tmp_path):
    frequency = np.logspace(0, 3, 31)
    path = tmp_path / "rd_noise.txt"
    np.savetxt(path, np.column_stack([frequency, 2e-12 / np.sqrt(frequency)]))
    read_frequency, power = bench.read_spectrum(path, "rd_noise")
    assert read_frequency == pytest.approx(frequency)
    assert power[0] == pytest.approx(4e-24, rel=1e-6)
    assert power[-1] == pytest.approx(4e-27, rel=1e-6)


def test_garbled_or_short_noise_record_fails():
    with pytest.raises(bench.BenchError, match="rd_noise"):
        bench.read_spectrum(CASES / "model_noise_garbled.txt", "rd_noise")
    with pytest.raises(bench.BenchError, match="no usable spectrum"):
        bench.read_spectrum(CASES / "model_noise_short.txt", "rd_noise")
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.read_spectrum(CASES / "model_noise_missing.txt", "rd_noise")


# OTA gain record

def write_gain(path, a0, gbw, second):
    """Write an open-loop record A(f) = A0 / ((1 + j f A0 / GBW)(1 + j f / second)) as ngspice's wrdata does."""
    frequency = np.logspace(0, 9, 9 * 40 + 1)
    gain = a0 / ((1 + 1j * frequency * a0 / gbw) * (1 + 1j * frequency / second))
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


@pytest.mark.parametrize("a0, gbw, second", [(900.0, 16e6, 1.3e6), (7000.0, 5e6, 20e6)])
def test_ota_gain_recovers_its_poles(tmp_path, a0, gbw, second):
    write_gain(tmp_path / "ota_ac.txt", a0, gbw, second)
    beta = 1 / 50
    figures = bench.ota_gain(tmp_path, beta)
    assert figures["a0"] == pytest.approx(a0, rel=0.01)
    assert figures["gbw"] == pytest.approx(gbw, rel=0.05)
    assert figures["f_ota2"] == pytest.approx(second, rel=0.1)

    # The crossover is where |A| beta = 1
    crossover = figures["crossover"]
    magnitude = abs(a0 / ((1 + 1j * crossover * a0 / gbw) * (1 + 1j * crossover / second)))
    assert magnitude * beta == pytest.approx(1.0, rel=0.01)


def test_ota_gain_fails_without_a_crossover(tmp_path):
    write_gain(tmp_path / "ota_ac.txt", 20.0, 1e3, 1e9)
    with pytest.raises(bench.BenchError, match="never crosses"):
        bench.ota_gain(tmp_path, 1 / 50)


def test_ota_gain_with_one_pole_has_no_second(tmp_path):
    write_gain(tmp_path / "ota_ac.txt", 900.0, 16e6, 1e15)
    figures = bench.ota_gain(tmp_path, 1 / 50)
    assert figures["f_ota2"] > 1e9
