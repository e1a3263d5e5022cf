"""Bench measurement tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(low=10.0, high=1e7, points_per_decade=50):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * points_per_decade) + 1)


def front_end(frequency, resistance=100e6, high_pass=20.0, low_pass=100e3):
    """V(OUT) per ampere of an inverting front end with one high-pass and one low-pass pole."""
    s = 1j * frequency
    return -resistance * (s / high_pass) / (1 + s / high_pass) / (1 + s / low_pass)


# Frequency response

def test_bandwidth_of_one_pole():
    frequency = sweep()
    response = front_end(frequency, high_pass=1e-3, low_pass=100e3)
    assert measure.bandwidth(frequency, measure.inverted(response)) == pytest.approx(100e3, rel=0.01)


def test_bandwidth_of_two_equal_poles():
    frequency = sweep()
    s = 1j * frequency
    response = 1 / (1 + s / 200e3) ** 2
    expected = 200e3 * math.sqrt(math.sqrt(2) - 1)
    assert measure.bandwidth(frequency, response) == pytest.approx(expected, rel=0.01)


def test_bandwidth_needs_a_crossing():
    frequency = sweep(high=10e3)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.bandwidth(frequency, front_end(frequency, low_pass=1e6))


def test_transimpedance_at_5k():
    frequency = sweep()
    response = front_end(frequency, resistance=80e6, high_pass=1e-3, low_pass=1e9)
    magnitude = abs(measure.inverted(response))
    assert measure.value_at(frequency, magnitude, 5e3) == pytest.approx(80e6, rel=1e-3)


def test_value_outside_the_sweep_fails():
    frequency = sweep(low=100)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.value_at(frequency, np.ones_like(frequency), 10.0)


def expected_deviation(frequency_list, high_pass, low_pass):
    def phase(f):
        return math.degrees(math.atan(high_pass / f) - math.atan(f / low_pass))
    centre = phase(1e3)
    return max(abs(phase(f) - centre) for f in frequency_list)


def test_phase_deviation_across_the_wrap():
    # V(OUT) of an inverting stage sits near 180 degrees and wraps between +180 and -180 in the band
    frequency = sweep()
    response = front_end(frequency, high_pass=20.0, low_pass=100e3)
    raw = np.degrees(np.angle(response))
    inside = (frequency >= 100) & (frequency <= 5e3)
    assert raw[inside].max() - raw[inside].min() > 300

    deviation = measure.phase_deviation(frequency, measure.inverted(response))
    band = [100.0, 5e3, *frequency[inside]]
    assert deviation == pytest.approx(expected_deviation(band, 20.0, 100e3), abs=0.01)
    assert 9 < deviation < 11


def test_phase_deviation_picks_either_sign():
    frequency = sweep()
    # High-pass dominates at 100 Hz (positive), low-pass at 5 kHz (negative); swap which is larger
    for high_pass, low_pass in ((5.0, 20e3), (30.0, 200e3)):
        response = -front_end(frequency, high_pass=high_pass, low_pass=low_pass)
        band = [100.0, 5e3, *frequency[(frequency >= 100) & (frequency <= 5e3)]]
        expected = expected_deviation(band, high_pass, low_pass)
        assert measure.phase_deviation(frequency, response) == pytest.approx(expected, abs=0.01)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([5.0, -8.0]) == 8.0
    assert measure.worst_magnitude([-8.0, 5.0]) == 8.0
    assert measure.worst_magnitude([8.0, -5.0]) == 8.0
    assert measure.worst_magnitude([-5.0, 8.0]) == 8.0
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])


# Loop gain

def integrator_with_pole(frequency, unity, pole):
    s = 1j * frequency
    return unity / s / (1 + s / pole)


def test_phase_margin_known_answer():
    frequency = sweep(low=1.0, high=1e9)
    unity, pole = 1e6, 2e6
    gain = integrator_with_pole(frequency, unity, pole)

    # Solve w^2 (1 + w^2 / p^2) = u^2 for the crossing
    square = (-1 + math.sqrt(1 + 4 * unity**2 / pole**2)) / 2 * pole**2
    crossing = math.sqrt(square)
    expected = 90 - math.degrees(math.atan(crossing / pole))
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.2)


def test_phase_margin_of_a_positive_dc_loop():
    frequency = sweep(low=1.0, high=1e9)
    s = 1j * frequency
    gain = 1e4 / (1 + s / 100) / (1 + s / 5e6)
    # Crossing near 1 MHz: margin 180 - 90 - atan(1M / 5M), about 78.7 degrees
    assert measure.phase_margin(frequency, gain) == pytest.approx(78.7, abs=0.5)


def test_phase_margin_with_a_swapped_sign_fails():
    frequency = sweep(low=1.0, high=1e9)
    s = 1j * frequency
    gain = -1e4 / (1 + s / 100) / (1 + s / 5e6)
    with pytest.raises(measure.MeasureError, match="DC"):
        measure.phase_margin(frequency, gain)


def two_crossings(first, second):
    """A loop gain that crosses unity three times, with margin `first` at the first two and `second` at the last."""
    frequency = np.array([1.0, 10.0, 20.0, 100.0, 200.0, 1e3, 2e3])
    magnitude = np.array([100.0, 2.0, 0.5, 0.5, 2.0, 2.0, 0.5])
    phase = np.array([0.0] + [first - 180.0] * 4 + [second - 180.0] * 2)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    assert measure.phase_margin(*two_crossings(60, 30)) == pytest.approx(30, abs=0.01)
    assert measure.phase_margin(*two_crossings(30, 60)) == pytest.approx(30, abs=0.01)


def test_phase_margin_needs_a_crossing():
    frequency = sweep(high=1e5)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(frequency, 1e6 / (1 + 1j * frequency))


# Time domain

def irregular_time(periods, fundamental=1e3, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, size=periods * 400) / (400 * fundamental)
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_thd_known_answer():
    time = irregular_time(6)
    phase = 2 * math.pi * 1e3 * time
    signal = 0.45 + 0.16 * np.sin(phase) + 0.0016 * np.sin(2 * phase + 0.3) + 0.0008 * np.sin(3 * phase)
    expected = 100 * math.hypot(0.0016, 0.0008) / 0.16
    assert measure.thd_percent(time, signal, 1e3, 4) == pytest.approx(expected, rel=0.02)


def test_thd_of_a_clean_sine_is_small():
    time = irregular_time(6)
    signal = 0.3 + 0.15 * np.sin(2 * math.pi * 1e3 * time)
    assert measure.thd_percent(time, signal, 1e3, 4) < 0.01


def test_thd_of_a_clipped_sine():
    time = irregular_time(6)
    signal = np.clip(np.sin(2 * math.pi * 1e3 * time), -0.5, 0.5)
    # Clipping at half the peak gives about 24 % THD; any result near 12 or 48 is wrong
    assert 20 < measure.thd_percent(time, signal, 1e3, 4) < 28


def test_thd_needs_enough_periods():
    time = irregular_time(3)
    with pytest.raises(measure.MeasureError, match="less than"):
        measure.thd_percent(time, np.sin(2 * math.pi * 1e3 * time), 1e3, 4)


def test_peak_to_peak():
    time = irregular_time(6)
    signal = 0.4 + 0.16 * np.sin(2 * math.pi * 1e3 * time)
    assert measure.peak_to_peak(time, signal, 1e3, 4) == pytest.approx(0.32, rel=0.01)


# Reading

def test_read_table_reads_rows():
    table = measure.read_table(CASES / "table_good.txt", 3)
    assert table.shape == (3, 3)
    assert table[2, 2] == pytest.approx(-1.5e6)


@pytest.mark.parametrize("name, message", [
    ("table_missing.txt", "no such file"),
    ("table_garbled.txt", "not a row of numbers"),
    ("table_short_row.txt", "columns"),
    ("table_nan.txt", "not finite"),
    ("table_empty.txt", "fewer than two rows"),
])
def test_read_table_fails_on_bad_input(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(CASES / name, 3)


def test_ac_response_needs_rising_frequency():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.ac_response(CASES / "table_falling.txt")


def run_post(bench, folder, log="op_converged.log"):
    """Run a post script on a folder, beside an ngspice log of the run unless the folder has one."""
    if log and not (folder / "run.log").exists():
        (folder / "run.log").write_text((CASES / log).read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench],
                          capture_output=True, text=True, env=environment)


def test_post_fails_clearly_without_its_file(tmp_path):
    for bench in ("ac", "noise", "swing", "loop", "settle"):
        done = run_post(bench, tmp_path)
        assert done.returncode == 1
        assert "no such file" in done.stderr


def test_operating_points_counts_source_stepping():
    assert measure.operating_points_converged(CASES / "op_converged.log") == 1


def test_operating_points_refuse_a_fallback_a_missing_log_and_another_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="fell back"):
        measure.operating_points_converged(CASES / "op_fallback.log")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.operating_points_converged(tmp_path / "run.log")
    with pytest.raises(measure.MeasureError, match="not an ngspice log"):
        measure.operating_points_converged(CASES / "table_good.txt")


def test_operating_points_leave_out_the_warm_start_sweep():
    assert measure.operating_points_converged(CASES / "op_warm_start.log") == 0


def test_operating_points_judge_every_pass_after_a_sweep():
    with pytest.raises(measure.MeasureError, match="fell back"):
        measure.operating_points_converged(CASES / "op_warm_start_fallback.log")


def test_printed_figure_reads_its_own_name_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fb_dl_light_mv = -2.5\nfb_dl_mv = 9.2098883106e+00\n")
    assert measure.printed_figure(log, "fb_dl_mv") == pytest.approx(9.2098883106)
    assert measure.printed_figure(log, "fb_dl_light_mv") == pytest.approx(-2.5)


def test_printed_figure_refuses_a_missing_name_a_garbled_value_and_a_missing_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fb_dl_mv = nan\nao = x\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.printed_figure(log, "fb_dl_mv")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.printed_figure(log, "ao")
    with pytest.raises(measure.MeasureError, match="printed no"):
        measure.printed_figure(log, "zt")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.printed_figure(tmp_path / "other.log", "fb_dl_mv")


def test_post_refuses_a_run_whose_operating_point_fell_back(tmp_path):
    for bench in ("ac", "idle", "startup"):
        done = run_post(bench, tmp_path, log="op_fallback.log")
        assert done.returncode == 1
        assert "fell back" in done.stderr


def test_post_refuses_a_run_without_its_log(tmp_path):
    done = run_post("pulse", tmp_path, log=None)
    assert done.returncode == 1
    assert "run.log: no such file" in done.stderr


def test_post_of_a_bench_without_records_prints_the_stepping_count(tmp_path):
    done = run_post("rd", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "op_source_stepped = 1" in done.stdout


def test_post_ac_prints_figures(tmp_path):
    frequency = sweep(low=10, high=1e7)
    for name, resistance in (("ac_dark.txt", 100e6), ("ac_light.txt", 90e6)):
        response = front_end(frequency, resistance=resistance, high_pass=2.0, low_pass=120e3)
        rows = np.column_stack([frequency, response.real, response.imag])
        np.savetxt(tmp_path / name, rows)
    done = run_post("ac", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["zt_5k_mohm"]) == pytest.approx(100 * abs(1 / (1 + 5e3j / 120e3)), rel=0.01)
    assert float(figures["zt_5k_light_mohm"]) == pytest.approx(90 * abs(1 / (1 + 5e3j / 120e3)), rel=0.01)
    assert float(figures["bw_khz"]) == pytest.approx(120, rel=0.02)
    assert float(figures["phase_dev_deg"]) < 3


def test_post_noise_interpolates_on_log_frequency(tmp_path):
    frequency = np.logspace(0, 6, 121)
    density = 1e-13 * np.sqrt(1 + 1e3 / frequency)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, density]))
    for label in ("100", "1k", "5k"):
        (tmp_path / f"noise_{label}.raw").write_text((CASES / "noise_1k_two_blocks.txt").read_text())
    done = run_post("noise", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["in_5k_fa"]) == pytest.approx(100 * math.sqrt(1.2), rel=0.01)
    assert float(figures["in_1k_fa"]) == pytest.approx(100 * math.sqrt(2), rel=0.01)
    assert float(figures["in_100_fa"]) == pytest.approx(100 * math.sqrt(11), rel=0.01)
    assert float(figures["in_10_fa"]) == pytest.approx(100 * math.sqrt(101), rel=0.01)
    assert float(figures["in_int_pa"]) == pytest.approx(0.1 * math.sqrt(9990 + 1e3 * math.log(1000)), rel=0.01)
    assert float(figures["share_1k_ota_pct"]) == pytest.approx(100 * 16 / 18, rel=1e-3)


# Integrated noise

def test_integral_of_a_flat_spectrum():
    frequency = np.logspace(0, 5, 101)
    density = np.full_like(frequency, 1e-13)
    assert measure.integrated_rms(frequency, density, 10.0, 10e3) == pytest.approx(1e-13 * math.sqrt(9990), rel=1e-3)


def test_integral_of_a_flicker_spectrum():
    frequency = np.logspace(0, 5, 101)
    density = 1e-12 / np.sqrt(frequency)
    assert measure.integrated_rms(frequency, density, 10.0, 10e3) == pytest.approx(1e-12 * math.sqrt(math.log(1000)), rel=1e-3)


def test_integral_refuses_a_band_outside_the_sweep():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integrated_rms(frequency, np.ones_like(frequency), 10.0, 10e3)


# Noise split among blocks

def test_block_shares_count_device_totals_in_power():
    shares = measure.block_shares(measure.read_raw(CASES / "noise_1k_two_blocks.txt"))

    # The OTA device counts by its total (4 uV), not by its parts, and terms add in power
    assert shares["xota"] == pytest.approx(100 * 16 / 18, rel=1e-4)
    assert shares["xinbias"] == pytest.approx(100 * 1 / 18, rel=1e-4)
    assert shares["xcg"] == pytest.approx(100 * 1 / 18, rel=1e-4)
    assert sum(shares.values()) == pytest.approx(100)


def test_block_shares_refuse_a_split_that_misses_the_total():
    with pytest.raises(measure.MeasureError, match="adds up"):
        measure.block_shares(measure.read_raw(CASES / "noise_1k_wrong_sum.txt"))


def test_read_raw_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_raw(CASES / "noise_1k_garbled.txt")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_raw(tmp_path / "none.raw")
    (tmp_path / "short.raw").write_text("Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1e3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "short.raw")


# Settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_an_exponential(sign):
    time = np.linspace(0, 0.2, 20001)
    start, tau, final = 1e-3, 10e-3, 0.5
    signal = np.where(time < start, final - sign * 0.3, final - sign * 0.3 * np.exp(-(time - start) / tau))
    expected = tau * math.log(0.3 / 5e-3)
    assert measure.settling_time(time, signal, final, 5e-3, start, 0.2) == pytest.approx(expected, rel=0.01)


def test_settling_time_of_a_signal_that_never_settles_is_the_record():
    time = np.linspace(0, 0.2, 2001)
    signal = np.full_like(time, 0.8)
    assert measure.settling_time(time, signal, 0.5, 5e-3, 0.0, 0.2) == pytest.approx(0.2)


def test_settling_time_refuses_a_record_that_ends_before_the_event():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.settling_time(time, time, 0.5, 5e-3, 2e-3, 0.2)


def test_post_recovery_refuses_a_short_run(tmp_path):
    (tmp_path / "finals.txt").write_text("0.5 0.45\n")
    (tmp_path / "supply.txt").write_text("1.2\n")
    time = np.linspace(1e-7, 0.2, 2001)
    np.savetxt(tmp_path / "recovery_power.txt", np.column_stack([time, 0.5 + 0.2 * np.exp(-time / 5e-3)]))
    np.savetxt(tmp_path / "recovery_light.txt", np.column_stack([time[:50], np.full(50, 0.5)]))
    done = run_post("recovery", tmp_path)
    assert done.returncode == 1
    assert "ends" in done.stderr


# Fast mode timing

def logic_pulse(time, rise, fall, high=1.2, edge=1e-6):
    """A logic signal that rises at `rise` and falls at `fall`, with linear edges."""
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return high * (up - down)


def test_crossings_of_a_pulse_in_both_directions():
    time = np.linspace(0, 10e-3, 10001)
    signal = logic_pulse(time, 2e-3, 5e-3)
    assert measure.crossings(time, signal, 0.6, True) == [pytest.approx(2e-3 + 0.5e-6, abs=1e-8)]
    assert measure.crossings(time, signal, 0.6, False) == [pytest.approx(5e-3 + 0.5e-6, abs=1e-8)]


def test_last_fall_refuses_a_signal_still_high_at_the_end():
    time = np.linspace(0, 10e-3, 10001)
    with pytest.raises(measure.MeasureError, match="still high"):
        measure.last_fall(time, logic_pulse(time, 2e-3, 20e-3), 0.6, 1e-3)


def test_last_fall_of_a_signal_low_throughout_is_the_start():
    time = np.linspace(0, 10e-3, 10001)
    assert measure.last_fall(time, np.zeros_like(time), 0.6, 1e-3) == 1e-3
    assert measure.last_fall(time, logic_pulse(time, 0, 4e-3), 0.6, 0.0) == pytest.approx(4e-3, abs=2e-6)


def test_step_at_in_both_directions():
    time = np.linspace(0, 1e-3, 1001)
    for sign in (1, -1):
        signal = 0.5 + sign * 0.012 * (time > 0.5e-3)
        assert measure.step_at(time, signal, 0.4e-3, 0.2e-3) == pytest.approx(0.012, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.step_at(time, time, 0.99e-3, 20e-6)


def settle_case(folder, release=2.01e-3, fall=5.01e-3, final=0.5, tau=10e-3, step=0.015):
    """A settle bench record: SETTLE falls at `release`, FAST at `fall`, where OUT jumps by `step` and
    then decays to `final` with `tau`."""
    (folder / "settle_finals.txt").write_text(f"{final} {release}\n")
    (folder / "settle_supply.txt").write_text("1.2\n")
    time = np.linspace(0, 0.1, 100001)
    after = final + 0.1 * np.exp(-(time - fall) / tau)
    signal = np.where(time <= fall, final + 0.1 - step, after)
    np.savetxt(folder / "settle_out.txt", np.column_stack([time, signal]))
    np.savetxt(folder / "settle_fast.txt", np.column_stack([time, logic_pulse(time, 0.0, fall - 0.5e-6)]))


def printed_figures(bench, folder):
    done = run_post(bench, folder)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.split("\n") if " = " in line)}


def settle_figures(tmp_path, **case):
    settle_case(tmp_path, **case)
    return printed_figures("settle", tmp_path)


def test_post_settle_prints_its_figures(tmp_path):
    figures = settle_figures(tmp_path)
    assert figures["settle_ms"] == pytest.approx(3.0 + 10 * math.log(0.1 / 5e-3), rel=0.01)
    assert figures["fast_release_ms"] == pytest.approx(3.0, rel=0.01)
    assert figures["settle_step_mv"] == pytest.approx(15 - 100 * (1 - math.exp(-50e-6 / 10e-3)), rel=0.02)


def test_post_settle_reads_the_step_at_fast_and_not_at_settle(tmp_path):
    figures = settle_figures(tmp_path, fall=2.5e-3, step=-0.03)
    assert figures["fast_release_ms"] == pytest.approx(0.49, rel=0.01)
    assert figures["settle_step_mv"] == pytest.approx(30 + 100 * (1 - math.exp(-50e-6 / 10e-3)), rel=0.02)


def test_post_settle_fails_on_a_missing_or_garbled_file(tmp_path):
    done = run_post("settle", tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    settle_case(tmp_path)
    (tmp_path / "settle_finals.txt").write_text("0.5 nan\n")
    done = run_post("settle", tmp_path)
    assert done.returncode == 1
    settle_case(tmp_path)
    (tmp_path / "settle_fast.txt").unlink()
    done = run_post("settle", tmp_path)
    assert done.returncode == 1


def recovery_case(folder):
    """A recovery bench record whose FAST falls 3.5 ms after power-up."""
    (folder / "finals.txt").write_text("0.5 0.45\n")
    (folder / "supply.txt").write_text("1.2\n")
    time = np.linspace(0, 0.2, 200001)
    np.savetxt(folder / "recovery_power.txt", np.column_stack([time, 0.5 + 0.2 * np.exp(-time / 5e-3)]))
    np.savetxt(folder / "recovery_light.txt", np.column_stack([time, 0.45 + 0.2 * np.exp(-(time - 1e-3) / 10e-3)]))
    np.savetxt(folder / "recovery_power_fast.txt", np.column_stack([time, logic_pulse(time, 0, 3.5e-3)]))


def test_post_recovery_prints_settling_and_fast_timing(tmp_path):
    recovery_case(tmp_path)
    done = run_post("recovery", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["power_ms"]) == pytest.approx(5 * math.log(0.2 / 5e-3), rel=0.01)
    assert float(figures["light_ms"]) == pytest.approx(10 * math.log(0.2 / 5e-3), rel=0.01)
    assert float(figures["fast_power_release_ms"]) == pytest.approx(3.5, abs=0.01)


def test_post_recovery_fails_without_the_fast_record(tmp_path):
    recovery_case(tmp_path)
    (tmp_path / "recovery_power_fast.txt").unlink()
    done = run_post("recovery", tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_post_rejects_an_unknown_bench(tmp_path):
    done = run_post("nosuchbench", tmp_path)
    assert done.returncode == 2


# Power-down

def power_down_case(folder, release=105.01e-3, final=0.5, tau=10e-3):
    """A power-down bench record: OUT sits at VSS in power-down from 80 ms and decays to `final`
    with `tau` from SETTLE's fall at `release`."""
    (folder / "power_down_finals.txt").write_text(f"{final} {release}\n")
    time = np.linspace(0, 0.21, 210001)
    signal = np.where(time < 80e-3, final, np.where(time < release, 0.0, final - 0.2 * np.exp(-(time - release) / tau)))
    np.savetxt(folder / "power_down_out.txt", np.column_stack([time, signal]))


def test_post_power_down_reads_the_wake_from_settle_falling(tmp_path):
    power_down_case(tmp_path)
    assert printed_figures("power_down", tmp_path)["wake_ms"] == pytest.approx(10 * math.log(0.2 / 5e-3), rel=0.01)


def test_post_power_down_fails_on_a_missing_file_or_a_short_finals_line(tmp_path):
    assert "no such file" in run_post("power_down", tmp_path).stderr
    power_down_case(tmp_path)
    (tmp_path / "power_down_finals.txt").write_text("0.5\n")
    assert run_post("power_down", tmp_path).returncode == 1
