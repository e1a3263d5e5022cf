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


def read_numbers(path, count):
    """Read one line of `count` finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the simulation wrote nothing")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a line of numbers") from None
    if len(values) != count or not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}: {len(values)} values where {count} finite ones were expected")
    return values


def read_raw(path):
    """Read a one-point ASCII rawfile that ngspice's write command made, as a name-to-value dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the simulation wrote nothing")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ASCII rawfile with its variable count and value list") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points where one was expected")

    # Take the names in order, then the point's index and one value a name
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    words = " ".join(lines[values_at:]).split()
    if len(names) != count or len(words) != count + 1:
        raise MeasureError(f"{path}: {len(names)} names and {len(words) - 1} values where {count} were expected")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}: a value is not finite")

    # Keep the first of names that ngspice repeats
    table = {}
    for name, value in zip(names, values):
        table.setdefault(name, value)
    return table


def block_shares(table, prefix="xdut."):
    """Each block's share of the output noise power, in percent, from one point of a per-device noise plot.

    A device whose parts are listed (NAME and NAME_part) counts by its total, the
    others by each part, and the shares must add up to onoise_spectrum.
    """
    noises = {name: value for name, value in table.items() if name.startswith("onoise_") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in table or not noises:
        raise MeasureError("the noise plot holds no onoise_spectrum or no device")
    totals = {name for name in noises if any(other.startswith(name + "_") for other in noises)}
    counted = [name for name in noises
               if name in totals or not any(name.startswith(total + "_") for total in totals)]

    # Group by the instance under the bench's device
    power = {}
    for name in counted:
        path = name[len("onoise_"):]
        path = path.split(".", 1)[1] if "." in path else path
        if path.startswith(prefix):
            block = path[len(prefix):].split(".")[0]
        else:
            block = path.split(".")[0]
        power[block] = power.get(block, 0.0) + noises[name] ** 2
    total = sum(power.values())
    expected = table["onoise_spectrum"] ** 2
    if total <= 0 or abs(total - expected) > 1e-3 * expected:
        raise MeasureError(f"the device noise adds up to {math.sqrt(total):.4g} V/rtHz, "
                           f"not to the output's {math.sqrt(expected):.4g}")
    return {block: 100 * value / total for block, value in power.items()}


# Frequency response

def value_at(frequency, values, at):
    """Interpolate values at one frequency, on a logarithmic frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.interp(math.log(at), np.log(frequency), values))


def integrated_rms(frequency, density, low, high, points=4000):
    """RMS of a noise density integrated in power from `low` to `high`, on a fine logarithmic grid."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"{low:g} to {high:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.asarray(density) ** 2)))
    return float(math.sqrt(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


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


def settling_time(time, signal, final, band, start, end):
    """Time from `start` until the signal stays within `band` of `final`.

    The record must reach `end`, the run's length. A signal still outside
    the band there gives the record's length after `start`, so that a row
    on it fails.
    """
    if time[-1] < end * (1 - 1e-6) or time[-1] <= start:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the run's {end:g} s")
    outside = np.abs(signal - final) > band
    after = time >= start
    if not np.any(outside & after):
        return 0.0
    last = np.nonzero(outside & after)[0][-1]
    if last == len(time) - 1:
        return float(time[-1] - start)
    return float(time[last + 1] - start)


def step_at(time, signal, event, delay):
    """How far the signal moves from the instant `event` to `delay` after it, as a magnitude."""
    if not time[0] <= event < event + delay <= time[-1]:
        raise MeasureError(f"{event:g} s to {event + delay:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    before, after = np.interp([event, event + delay], time, signal)
    return float(abs(after - before))


def crossings(time, signal, level, rising):
    """Times at which the signal crosses `level` upwards (rising) or downwards, interpolated."""
    above = np.asarray(signal) > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in found:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        times.append(float(time[index] + share * (time[index + 1] - time[index])))
    return times


def last_fall(time, signal, level, start):
    """The last fall of a logic signal through `level` after `start`, or `start` when it is low throughout."""
    if signal[-1] > level:
        raise MeasureError("the signal is still high at the end of the record")
    falls = [moment for moment in crossings(time, signal, level, False) if moment >= start]
    return falls[-1] if falls else float(start)


# Simulator log

WARM_START_SWEEP = "warm start: sweep"
WARM_START_MARK = "warm start: second pass"


def without_warm_start_sweeps(text):
    """An ngspice log without the supply sweeps of a warm-started deck.

    A sweep only seeds the nodesets, and the operating points that start from
    them are judged, so its own fallbacks and errors are left out.
    """
    kept, sweeping = [], False
    for line in text.splitlines():
        if line.strip() == WARM_START_SWEEP:
            sweeping = True
        elif line.strip() == WARM_START_MARK:
            sweeping = False
        elif not sweeping:
            kept.append(line)
    return "\n".join(kept)


def operating_points_converged(path):
    """Check an ngspice log for an operating point that fell back to the transient one.

    ngspice notes 'Transient op started' when every stepping method failed, and the state
    it then reports is a short transient from the sources' start, not the circuit's DC point.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the run's operating points cannot be checked")
    text = path.read_text(errors="replace")
    if "Circuit:" not in text:
        raise MeasureError(f"{path}: not an ngspice log")

    text = without_warm_start_sweeps(text)
    if "Transient op started" in text:
        raise MeasureError(f"{path}: an operating point fell back to a transient one")
    return text.count("Starting source stepping")


def printed_figure(path, name):
    """The first value that an ngspice log printed as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the simulation wrote nothing")
    for line in path.read_text(errors="replace").splitlines():
        word, equals, value = line.partition("=")
        if equals and word.strip() == name:
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: {name} is not a number: {value.strip()[:40]!r}") from None
            if not math.isfinite(number):
                raise MeasureError(f"{path}: {name} is not finite")
            return number
    raise MeasureError(f"{path}: the run printed no {name}")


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
