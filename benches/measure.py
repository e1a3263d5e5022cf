"""Bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench file that is missing, empty or garbled, or a figure that cannot be found."""


# Reading

def read_table(path, columns):
    """Read a wrdata file: rows of numbers, `columns` of them per row, none of them NaN."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the simulation wrote nothing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns where {columns} were expected")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def ac_response(path):
    """Frequency and complex response from a wrdata file of one complex vector (frequency, real, imaginary)."""
    table = read_table(path, 3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    return frequency, table[:, 1] + 1j * table[:, 2]


# Frequency response

def value_at(frequency, values, at):
    """Interpolate values at one frequency, on a logarithmic frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(math.log(at), np.log(frequency), values))


def unwrapped_phase(frequency, response):
    """Phase in degrees, continuous from the lowest frequency up."""
    return np.degrees(np.unwrap(np.angle(response)))


def inverted(response):
    """The response of an inverting front end, turned so that its passband gain is positive."""
    return -np.asarray(response)


def bandwidth(frequency, response, reference=1e3):
    """The first frequency above `reference` where the magnitude is 3 dB below its value there."""
    magnitude = 20 * np.log10(np.abs(response))
    target = value_at(frequency, magnitude, reference) - 3.0103
    start = np.searchsorted(frequency, reference)
    for index in range(max(start, 1), len(frequency)):
        if magnitude[index] <= target < magnitude[index - 1]:
            low, high = np.log(frequency[index - 1]), np.log(frequency[index])
            share = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
            return float(math.exp(low + share * (high - low)))
    raise MeasureError(f"the magnitude never falls 3 dB below its {reference:g} Hz value within the sweep")


def phase_deviation(frequency, response, reference=1e3, band=(100.0, 5e3)):
    """The largest phase departure, either sign, from the value at `reference`, over `band`."""
    phase = unwrapped_phase(frequency, response)
    centre = value_at(frequency, phase, reference)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    points = [value_at(frequency, phase, edge) for edge in band] + list(phase[inside])
    return worst_magnitude([point - centre for point in points])


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    if len(values) == 0:
        raise MeasureError("no values to choose the worst from")
    return float(max(abs(value) for value in values))


def phase_margin(frequency, loop_gain):
    """The least phase margin over every unity-gain crossing of a loop gain T (the loop closes as 1 + T)."""
    magnitude = np.abs(loop_gain)
    phase = unwrapped_phase(frequency, loop_gain)

    # Refuse a loop whose low-frequency gain is not positive, as a swapped sign gives
    phase = phase - 360 * round(phase[0] / 360)
    if abs(phase[0]) > 120 or magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is not a positive DC gain above 1 "
                           f"({magnitude[0]:.3g} at {phase[0]:.0f} degrees), so its sign or break is wrong")

    margins = []
    for index in range(1, len(frequency)):
        if (magnitude[index - 1] - 1) * (magnitude[index] - 1) <= 0 and magnitude[index - 1] != magnitude[index]:
            share = (magnitude[index - 1] - 1) / (magnitude[index - 1] - magnitude[index])
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append(180 + crossing)
    if not margins:
        raise MeasureError("the loop gain never crosses unity within the sweep")
    return float(min(margins))


# Time domain

def harmonic_amplitudes(time, signal, fundamental, periods, harmonics=9):
    """Amplitudes of the fundamental and its harmonics over the last whole `periods` of the record."""
    period = 1 / fundamental
    end = time[-1]
    start = end - periods * period
    if start < time[0] - 1e-12 * period:
        raise MeasureError(f"the record holds less than {periods} periods of {fundamental:g} Hz")
    samples = 64 * harmonics * periods
    grid = start + (np.arange(samples) + 0.5) * (end - start) / samples
    values = np.interp(grid, time, signal)
    phases = 2 * np.pi * fundamental * (grid - start)
    amplitudes = []
    for order in range(1, harmonics + 1):
        amplitudes.append(2 * abs(np.mean(values * np.exp(-1j * order * phases))))
    return np.array(amplitudes)


def thd_percent(time, signal, fundamental, periods, harmonics=9):
    """Total harmonic distortion, second to `harmonics`th, over the fundamental, in percent."""
    amplitudes = harmonic_amplitudes(time, signal, fundamental, periods, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("the record has no fundamental")
    return float(100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def peak_to_peak(time, signal, fundamental, periods):
    """Peak-to-peak over the last whole `periods`."""
    start = time[-1] - periods / fundamental
    if start < time[0]:
        raise MeasureError(f"the record holds less than {periods} periods")
    window = signal[time >= start]
    return float(window.max() - window.min())


# Output

def report(figures):
    """Print figures as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script's main, turning a measurement error into a message and a non-zero exit."""
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
