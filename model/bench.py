#!/usr/bin/env python3
"""distia model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import distia_model as model  # noqa: E402
import measure  # noqa: E402

DECKS = ROOT / "model" / "decks"

# Figures each deck must print, in the order the decks run
FIGURES = {
    "front": ["in_v", "vcg_v", "vrd_v", "vbn_v", "vbp_v", "d_v", "dl_v", "i_bias",
              "r", "a_ls", "g_m1", "c_in", "c_d", "d_per_vrd"],
    "circuit": ["ao_v"],
    "rd_noise": [],
    "bias_noise": [],
    "ota": [],
    "fb": ["c_fb"],
    "capfb": ["c1", "c2"],
    "pseudores": ["r_pr"],
    "buffer": ["a_buf", "f_buf"],
}

# Operating-point levels that later decks take as parameters
LEVELS = ["in_v", "vcg_v", "vrd_v", "vbn_v", "vbp_v", "dl_v", "i_bias", "ao_v"]

# The fitted spectra cover the band the model is judged in, and a decade more
FIT_BAND = (10.0, 1e5)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("Error", "error:", "doAnalyses", "Transient op", "simulation(s) aborted", "no such vector")


class BenchError(Exception):
    """A block simulation that failed or printed what cannot be read."""


def parse_figures(text, wanted, deck):
    """Return the last value printed under each wanted name; fail on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in wanted:
        if name not in found:
            raise BenchError(f"deck {deck} printed no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"deck {deck} printed {name} = {found[name]}, which is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"deck {deck} printed {name} = {found[name]}")
        values[name] = value
    return values


def check_log(text, deck):
    """Refuse a run whose log reports an error or a fallback operating point, leaving out the
    supply sweep that seeds a warm-started deck's nodesets."""
    for line in measure.without_warm_start_sweeps(text).splitlines():
        if any(marker in line for marker in FAILURES):
            raise BenchError(f"deck {deck} failed: {line.strip()}")


def read_spectrum(path, deck):
    """Read a two-column noise record and return frequency and power density."""
    if not path.exists():
        raise BenchError(f"deck {deck} wrote no {path.name}")
    try:
        table = measure.read_table(path, 2)
    except measure.MeasureError as error:
        raise BenchError(f"deck {deck}: {error}") from None
    frequency, density = table[:, 0], table[:, 1]
    if len(frequency) < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError(f"deck {deck}: {path.name} holds no usable spectrum")
    return frequency, density ** 2


def fit(path, deck):
    """Fit white plus flicker to a noise record over the model's band."""
    frequency, power = read_spectrum(path, deck)
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    try:
        return model.fit_spectrum(frequency[inside], power[inside])
    except model.ModelError as error:
        raise BenchError(f"deck {deck}: {path.name}: {error}") from None


def write_spiceinit(folder):
    """Load the kit's compiled models and hold ngspice to one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no compiled models (*.osdi) under the kit's ngspice folder")
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, folder, header, netlist, levels):
    """Write one deck with the corner's header, the cells and the levels, run it and return its log."""
    body = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    params = "".join(f".param {key}={value:.9g}\n" for key, value in levels.items())
    deck = folder / f"model_{name}.sp"
    deck.write_text(f"* model deck {name}\n.include {header}\n.include {netlist}\n"
                    f".include {ROOT / 'netlist' / 'distia.spice'}\n{params}{body}")
    print(f"model: running {name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"model_{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"deck {name}: ngspice exited with {done.returncode}")
    check_log(log, name)
    return log


def ota_gain(folder, beta):
    """DC gain, gain-bandwidth and second pole of the OTA's open-loop record.

    A0 is |A| at 10 Hz and GBW the largest |A(f)| f, which holds on the
    -20 dB/decade slope. The second pole comes from the phase at the loop's
    crossover f_c, where |A| = 1/beta: f_ota2 = f_c / tan(-phase - atan(f_c A0 / GBW)).
    """
    frequency, gain = measure.ac_response(folder / "ota_ac.txt")
    magnitude = np.abs(gain)
    a0 = measure.value_at(frequency, magnitude, 10.0)
    gbw = float(np.max(magnitude * frequency))

    # Find the loop's crossover
    below = np.nonzero(magnitude * beta < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("deck ota: the open-loop gain never crosses 1/beta")
    index = below[0]
    share = math.log(magnitude[index - 1] * beta) / math.log(magnitude[index - 1] / magnitude[index])
    crossover = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))

    # Take the second pole from the phase left over there
    phase = measure.value_at(frequency, measure.unwrapped_phase(frequency, gain), crossover)
    excess = math.radians(-phase) - math.atan(crossover * a0 / gbw)
    f_ota2 = crossover / math.tan(excess) if 0 < excess < math.pi / 2 else math.inf
    return {"a0": a0, "gbw": gbw, "f_ota2": f_ota2, "crossover": crossover}


def transistor_figures(folder):
    """Zt, bandwidth, phase departure and noise of the whole circuit's run."""
    frequency, response = measure.ac_response(folder / "circuit_ac.txt")
    transimpedance = measure.inverted(response)
    noise_frequency, power = read_spectrum(folder / "circuit_noise.txt", "circuit")
    density = np.sqrt(power)
    return {
        "zt_5k_mohm": measure.value_at(frequency, abs(transimpedance), 5e3) / 1e6,
        "bw_khz": measure.bandwidth(frequency, transimpedance) / 1e3,
        "phase_dev_deg": measure.phase_deviation(frequency, transimpedance),
        "in_5k_fa": 1e15 * measure.value_at(noise_frequency, density, 5e3),
        "in_int_pa": 1e12 * measure.integrated_rms(noise_frequency, density, 10.0, 10e3),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)

    # Run the block decks, each with the levels found before it
    values = {}
    for name, wanted in FIGURES.items():
        levels = {key: values[key] for key in LEVELS if key in values}
        log = run_deck(name, folder, header, netlist, levels)
        values |= parse_figures(log, wanted, name)

    # Derive the OTA's gain and Rd's gate transconductance
    beta = values["c1"] / (values["c1"] + values["c2"] + values["c_fb"])
    values |= ota_gain(folder, beta)
    values["g_rd_gate"] = values["d_per_vrd"] / values["r"]

    # Fill the model
    parameters = model.Parameters(
        r=values["r"], a_ls=values["a_ls"], g_m1=values["g_m1"], c_in=values["c_in"], c_d=values["c_d"],
        c1=values["c1"], c2=values["c2"], c_fb=values["c_fb"], gbw=values["gbw"], a0=values["a0"],
        r_pr=values["r_pr"], a_buf=values["a_buf"], f_buf=values["f_buf"], i_bias=values["i_bias"],
        g_rd_gate=values["g_rd_gate"], f_ota2=values["f_ota2"],
        rd_noise=fit(folder / "rd_noise.txt", "rd_noise"),
        sink_noise=fit(folder / "sink_noise.txt", "bias_noise"),
        ota_noise=fit(folder / "ota_noise.txt", "ota"),
        vrd_noise=fit(folder / "vrd_noise.txt", "bias_noise"),
        vcg_noise=fit(folder / "vcg_noise.txt", "bias_noise"))
    try:
        predicted = model.figures(parameters)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    measured = transistor_figures(folder)

    # Keep the model's spectrum beside the run
    frequency = np.logspace(0, 6, 121)
    np.savetxt(folder / "model_spectrum.txt", model.spectrum_table(parameters, frequency),
               header=model.SPECTRUM_HEADER, comments="# ")

    # Print the model against the transistors
    error_db = 20 * math.log10(predicted["in_5k_fa"] / measured["in_5k_fa"])
    report = {
        "noise_err_db": abs(error_db),
        "noise_err_signed_db": error_db,
        "in_int_pa": predicted["in_int_pa"],
        "in_int_transistor_pa": measured["in_int_pa"],
        "in_5k_model_fa": predicted["in_5k_fa"],
        "in_5k_transistor_fa": measured["in_5k_fa"],
        "in_1k_model_fa": predicted["in_1k_fa"],
        "zt_5k_model_mohm": predicted["zt_5k_mohm"],
        "zt_5k_transistor_mohm": measured["zt_5k_mohm"],
        "bw_model_khz": predicted["bw_khz"],
        "bw_transistor_khz": measured["bw_khz"],
        "phase_dev_model_deg": predicted["phase_dev_deg"],
        "phase_dev_transistor_deg": measured["phase_dev_deg"],
        "r_mohm": values["r"] / 1e6,
        "a_ls": values["a_ls"],
        "gm1_us": values["g_m1"] * 1e6,
        "c_in_ff": values["c_in"] * 1e15,
        "c_d_ff": values["c_d"] * 1e15,
        "c1_pf": values["c1"] * 1e12,
        "c2_pf": values["c2"] * 1e12,
        "c_fb_ff": values["c_fb"] * 1e15,
        "gbw_mhz": values["gbw"] / 1e6,
        "a0": values["a0"],
        "f_ota2_mhz": values["f_ota2"] / 1e6,
        "loop_crossover_khz": values["crossover"] / 1e3,
        "r_pr_gohm": values["r_pr"] / 1e9,
        "a_buf": values["a_buf"],
        "f_buf_mhz": values["f_buf"] / 1e6,
        "ib_na": values["i_bias"] * 1e9,
        "g_rd_gate_ns": values["g_rd_gate"] * 1e9,
    }
    report |= {key: value for key, value in predicted.items() if key.startswith("share_5k_")}
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
