"""distia equation model"""

import math
from dataclasses import dataclass

import numpy as np

Q = 1.602176634e-19  # elementary charge, C
SCAN_LIMIT = 1e9  # highest frequency that bandwidth() looks at, Hz
SCAN_PER_DECADE = 100  # coarse scan points a decade in bandwidth()
PHASE_PER_DECADE = 1000  # grid points a decade in phase_departure()


class ModelError(Exception):
    """A figure the model cannot find, or a sampled spectrum it cannot fit."""


# Noise spectra

@dataclass
class Spectrum:
    """A noise power density S(f) = white + flicker / f^alpha, in the term's unit squared per Hz."""

    white: float
    flicker: float
    alpha: float

    def __call__(self, frequency):
        """S(f) = white + K / f^alpha, on a number or an array of frequencies."""
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker / frequency**self.alpha


# Parameters

@dataclass
class Parameters:
    """The front end's small-signal figures, as the bench fills them from block runs."""

    r: float  # Rd's small-signal resistance at D, ohm
    a_ls: float  # LS follower gain, D to DL
    g_m1: float  # M1's transconductance, S
    c_in: float  # IN's own capacitance without the photodiode, F
    c_d: float  # D's capacitance, F
    c1: float  # feedback capacitor, F
    c2: float  # FB to AC ground capacitor, F
    c_fb: float  # FB's other capacitance to AC ground (OTA input), F
    gbw: float  # OTA gain-bandwidth, Hz
    a0: float  # OTA DC gain, linear
    r_pr: float  # pseudo-resistor, ohm
    a_buf: float  # buffer gain
    f_buf: float  # buffer pole with 2 pF, Hz
    i_bias: float  # M1's bias current I_B, A
    g_rd_gate: float  # Rd's drain current per volt on its gate VRD, S
    rd_noise: Spectrum  # Rd's drain current noise, A^2/Hz
    sink_noise: Spectrum  # the input bias sink's current noise into IN, A^2/Hz (its gate line included)
    ota_noise: Spectrum  # OTA input-referred voltage noise, V^2/Hz
    vrd_noise: Spectrum  # noise voltage on Rd's gate line VRD, V^2/Hz
    vcg_noise: Spectrum  # noise voltage on M1's gate line VCG, V^2/Hz
    c_pd: float = 1e-12  # photodiode capacitance of the bench model, F
    i_dark: float = 100e-12  # photodiode dark current of the bench model, A
    f_ota2: float = math.inf  # OTA's second pole, Hz


# Poles and gains

def input_pole(p):
    """f_in = g_m1 / (2 pi (C_PD + C_IN)), Hz."""
    return p.g_m1 / (2 * math.pi * (p.c_pd + p.c_in))


def drain_pole(p):
    """f_d = 1 / (2 pi r C_D), Hz."""
    return 1 / (2 * math.pi * p.r * p.c_d)


def feedback_factor(p):
    """beta = C1 / (C1 + C2 + C_FB)."""
    return p.c1 / (p.c1 + p.c2 + p.c_fb)


def open_loop_gain(p, f):
    """A(f) = A0 / ((1 + j f A0 / GBW)(1 + j f / f_ota2)), complex."""
    f = np.asarray(f, dtype=float)
    return p.a0 / ((1 + 1j * f * p.a0 / p.gbw) * (1 + 1j * f / p.f_ota2))


def closed_loop_gain(p, f):
    """OTA stage from DL to AO, complex.

    G(f) = (1 + s R_PR (C1 + C2 + C_FB)) / (1 + s R_PR C1) beta A(f) / (1 + beta A(f)),
    with s = j 2 pi f. The first factor is 1 / beta at mid band, and the pseudo-resistor
    gives its high-pass near 1/(2 pi R_PR C1). The loop factor gives the low-pass near
    GBW beta, and with one OTA pole it is 1 / (1 + 1/(A0 beta) + s / (2 pi GBW beta)).
    """
    s = 2j * math.pi * np.asarray(f, dtype=float)
    beta = feedback_factor(p)

    # Pseudo-resistor high-pass
    total = p.c1 + p.c2 + p.c_fb
    high_pass = (1 + s * p.r_pr * total) / (1 + s * p.r_pr * p.c1)

    # OTA in the capacitive loop
    gain = open_loop_gain(p, f)
    return high_pass * beta * gain / (1 + beta * gain)


def buffer_gain(p, f):
    """H_buf(f) = A_buf / (1 + j f / f_buf), complex."""
    return p.a_buf / (1 + 1j * np.asarray(f, dtype=float) / p.f_buf)


def transimpedance(p, f):
    """Zt(f) = -V(OUT)/I_ph = r A_LS G(f) H_buf(f) / ((1 + j f/f_in)(1 + j f/f_d)), complex, ohm."""
    f = np.asarray(f, dtype=float)

    # Input stage, IN to DL
    input_stage = p.r * p.a_ls / ((1 + 1j * f / input_pole(p)) * (1 + 1j * f / drain_pole(p)))

    # OTA stage and buffer
    return input_stage * closed_loop_gain(p, f) * buffer_gain(p, f)


# Frequency response figures

def bandwidth(p, reference=1e3):
    """The first frequency above `reference` where |Zt| is 3.0103 dB below |Zt(reference)|, Hz.

    A log scan of SCAN_PER_DECADE points a decade up to SCAN_LIMIT brackets the
    crossing, then bisection in log frequency narrows it to 1e-6 relative.
    """
    if not 0 < reference < SCAN_LIMIT:
        raise ModelError(f"the reference {reference:g} Hz is not between 0 and {SCAN_LIMIT:g} Hz")
    start = abs(transimpedance(p, reference))
    if not math.isfinite(start) or start <= 0:
        raise ModelError(f"|Zt| at {reference:g} Hz is {start:g} ohm, so it has no 3 dB point")
    target = start * 10 ** (-3.0103 / 20)

    # Scan to bracket the crossing
    decades = math.log10(SCAN_LIMIT / reference)
    points = max(int(math.ceil(decades * SCAN_PER_DECADE)), 1) + 1
    grid = np.logspace(math.log10(reference), math.log10(SCAN_LIMIT), points)
    below = np.abs(transimpedance(p, grid)) <= target
    if not below[1:].any():
        raise ModelError(f"|Zt| does not fall 3 dB below its {reference:g} Hz value within {SCAN_LIMIT:g} Hz")
    index = int(np.argmax(below[1:])) + 1
    low, high = float(grid[index - 1]), float(grid[index])

    # Bisect in log frequency
    while high / low - 1 > 1e-6:
        middle = math.sqrt(low * high)
        if abs(transimpedance(p, middle)) <= target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def phase_departure(p, reference=1e3, band=(100.0, 5e3)):
    """max |phase(Zt(f)) - phase(Zt(reference))| over f in `band`, degrees.

    The phase is unwrapped along a grid of PHASE_PER_DECADE points a decade that
    holds the band's edges and the reference, so a phase that crosses +-180
    degrees, or departs by more than 180, is still read right.
    """
    low, high = band
    if not 0 < low < high:
        raise ModelError(f"the band {low:g} to {high:g} Hz does not rise from above zero")
    if reference <= 0:
        raise ModelError(f"the reference {reference:g} Hz is not above zero")

    # Build the grid
    bottom, top = min(low, reference), max(high, reference)
    points = max(int(math.ceil(math.log10(top / bottom) * PHASE_PER_DECADE)), 1) + 1
    grid = np.logspace(math.log10(bottom), math.log10(top), points)
    grid = np.unique(np.concatenate([grid, [low, high, reference]]))

    # Unwrap from below
    phase = np.degrees(np.unwrap(np.angle(transimpedance(p, grid))))
    centre = phase[np.searchsorted(grid, reference)]

    # Take the worst point
    inside = (grid >= low) & (grid <= high)
    return float(np.max(np.abs(phase[inside] - centre)))


# Noise terms, input-referred current power densities in A^2/Hz

def rd_term(p, f):
    """S_rd(f) = S_Id,Rd(f): a current at D is an input current times the stage's unity current gain."""
    return p.rd_noise(f)


def sink_term(p, f):
    """S_sink(f) = S_Id,sink(f), the sink's current into IN with its gate line."""
    return p.sink_noise(f)


def ota_term(p, f):
    """S_ota(f) = S_v,OTA(f) / (r A_LS)^2."""
    return p.ota_noise(f) / (p.r * p.a_ls) ** 2


def capacitance_term(p, f):
    """S_cap(f) = (2 q I_B / g_m1^2 + S_v,VCG(f)) (2 pi f (C_PD + C_IN))^2.

    M1's gate-referred noise and the VCG line's noise, across the input capacitance.
    """
    f = np.asarray(f, dtype=float)
    gate_voltage = 2 * Q * p.i_bias / p.g_m1**2 + p.vcg_noise(f)
    return gate_voltage * (2 * math.pi * f * (p.c_pd + p.c_in)) ** 2


def vrd_term(p, f):
    """S_vrd(f) = g_rd,gate^2 S_v,VRD(f), the VRD bias line through Rd."""
    return p.g_rd_gate**2 * p.vrd_noise(f)


def dark_term(p, f):
    """S_dark = 2 q I_dark, the dark current's shot noise, in the shape of f."""
    return 2 * Q * p.i_dark * np.ones_like(np.asarray(f, dtype=float))


TERMS = {
    "rd": rd_term,
    "sink": sink_term,
    "ota": ota_term,
    "capacitance": capacitance_term,
    "vrd": vrd_term,
    "dark": dark_term,
}


# Input noise

def input_power(p, f):
    """S_in(f) = sum of the terms' power densities, A^2/Hz; terms add in power."""
    return sum(term(p, f) for term in TERMS.values())


def input_noise(p, f):
    """i_n(f) = sqrt(S_in(f)), A/sqrt(Hz)."""
    return np.sqrt(input_power(p, f))


def integrated_noise(p, low=10.0, high=10e3, points=4000):
    """I_rms = sqrt(integral from low to high of S_in(f) df), A, by the trapezoid rule on a log grid."""
    if not 0 < low < high:
        raise ModelError(f"the band {low:g} to {high:g} Hz does not rise from above zero")
    if points < 2:
        raise ModelError(f"{points} grid points where at least two are needed")

    # Integrate on a log grid
    grid = np.logspace(math.log10(low), math.log10(high), points)
    power = input_power(p, grid)
    return float(math.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


# Spectrum fit

def fit_spectrum(frequency, density_squared):
    """Fit S(f) = white + K / f^alpha to a sampled power density.

    The sweep must hold at least 6 points of rising frequency, log-spaced over
    several decades, with finite positive values. white is the mean of the two
    lowest values among the points of the sweep's top decade, where the spectrum
    is flat or still falling. alpha and K come from a least-squares line of
    log(S - white) against log f through the flicker-dominated points, those
    where S - white exceeds white. With fewer than two such points the
    spectrum is white: K = 0 and alpha = 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density_squared, dtype=float)

    # Check the samples
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise ModelError(f"frequency {frequency.shape} and density {density.shape} are not two rows of one length")
    if len(frequency) < 6:
        raise ModelError(f"{len(frequency)} points where at least 6 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("a frequency or density value is not finite")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ModelError("a frequency or density value is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies do not rise point by point")

    # Take white from the top decade
    top = density[frequency >= frequency[-1] / 10 * (1 - 1e-9)]
    if len(top) < 2:
        raise ModelError(f"the top decade holds {len(top)} point, where the white level needs two")
    white = float(np.mean(np.sort(top)[:2]))

    # Fit the flicker-dominated points
    excess = density - white
    flicker = excess > white
    if np.count_nonzero(flicker) < 2:
        return Spectrum(white=white, flicker=0.0, alpha=1.0)
    slope, intercept = np.polyfit(np.log(frequency[flicker]), np.log(excess[flicker]), 1)
    return Spectrum(white=white, flicker=float(math.exp(intercept)), alpha=float(-slope))


# Printed figures

def figures(p):
    """The model's printed figures, by name."""
    total_5k = float(input_power(p, 5e3))
    result = {
        "zt_5k_mohm": float(abs(transimpedance(p, 5e3))) / 1e6,
        "bw_khz": bandwidth(p) / 1e3,
        "phase_dev_deg": phase_departure(p),
        "in_5k_fa": float(input_noise(p, 5e3)) * 1e15,
        "in_1k_fa": float(input_noise(p, 1e3)) * 1e15,
        "in_int_pa": integrated_noise(p) * 1e12,
        "f_in_khz": input_pole(p) / 1e3,
        "f_d_khz": drain_pole(p) / 1e3,
        "gain_midband": float(abs(closed_loop_gain(p, 1e3))),
    }

    # Add the shares at 5 kHz
    for name, term in TERMS.items():
        result[f"share_5k_{name}_pct"] = 100 * float(term(p, 5e3)) / total_5k
    return result


SPECTRUM_HEADER = "frequency_hz total " + " ".join(TERMS)


def spectrum_table(p, frequency):
    """Rows of frequency, total input noise and each term's amplitude in TERMS order, A/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1:
        raise ModelError(f"the frequencies have shape {frequency.shape}, not one row")
    amplitudes = [np.sqrt(term(p, frequency)) for term in TERMS.values()]
    return np.column_stack([frequency, input_noise(p, frequency), *amplitudes])
