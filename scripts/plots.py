#!/usr/bin/env python3
"""Datasheet plots, generated into doc/"""

import argparse
import csv
import sys
import warnings
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
SPEC = ROOT / "build" / "signoff" / "distia" / "spec"
MODEL = SPEC / "model"
SWING = ROOT / "build" / "long" / "swing_max.csv"

# Corners and their colours
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# Swing corners, named as in the plots
SWING_CORNERS = {"tt_low": "tt", "ss_cold": "ss_cold", "ff_hot_low": "ff_hot"}

# Figure size and resolution
SIZE = (7, 4.5)
DPI = 100

# Least rows in a record
MIN_ROWS = 10

# Phase reference
PHASE_REFERENCE_HZ = 1e3

# Specification limits
NOISE_LIMIT_FA = 250.0
NOISE_LIMIT_HZ = 5e3
THD_LIMIT_PCT = 1.0
SWING_LIMIT_MV = 300.0

# Run footers
SIGNOFF_RUN = "signoff run signoff/distia.toml, cgstage, ota and capfb extracted"
SWING_RUN = "make swing_max, schematic"


class InputError(Exception):
    """An input record is missing or cannot be used."""


def shown(path):
    """Return a path relative to the root when it lies inside it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def read_table(path, columns):
    """Read a table of numbers with `columns` columns, at least MIN_ROWS rows, all finite."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{shown(path)}: no such file")

    # Load the numbers
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        first = str(error).splitlines()[0].split(";")[0] if str(error) else type(error).__name__
        raise InputError(f"{shown(path)}: not a table of numbers ({first})") from None

    # Check shape and values
    if table.size == 0:
        raise InputError(f"{shown(path)}: no rows")
    if table.shape[1] != columns:
        raise InputError(f"{shown(path)}: {table.shape[1]} columns where {columns} were expected")
    if table.shape[0] < MIN_ROWS:
        raise InputError(f"{shown(path)}: {table.shape[0]} rows, fewer than {MIN_ROWS}")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{shown(path)}: a value is not finite")
    return table


def check_rising(path, values, name):
    """Fail unless the values start at zero or above and rise."""
    if values[0] < 0 or np.any(np.diff(values) <= 0):
        raise InputError(f"{shown(path)}: the {name} does not rise from zero or above")


def read_spectrum(path):
    """Read a two-column spectrum and return frequency and values."""
    table = read_table(path, 2)
    check_rising(path, table[:, 0], "frequency")
    if table[0, 0] <= 0 or np.any(table[:, 1] <= 0):
        raise InputError(f"{shown(path)}: a frequency or noise value is not above zero")
    return table[:, 0], table[:, 1]


def read_model(path):
    """Read a model spectrum by its header and return frequency and total noise."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{shown(path)}: no such file")

    # Name the columns from the header
    try:
        with open(path) as record:
            header = record.readline()
    except (OSError, ValueError) as error:
        raise InputError(f"{shown(path)}: not a text file ({type(error).__name__})") from None
    if not header.startswith("#"):
        raise InputError(f"{shown(path)}: the first line is not a '#' header naming the columns")
    names = header.lstrip("#").split()
    if not names or names[0] != "frequency_hz" or "total" not in names:
        raise InputError(f"{shown(path)}: the header names no frequency_hz first and total column")

    # Load the numbers
    table = read_table(path, len(names))
    frequency = table[:, 0]
    total = table[:, names.index("total")]

    # Check the spectrum
    check_rising(path, frequency, "frequency")
    if frequency[0] <= 0 or np.any(total <= 0):
        raise InputError(f"{shown(path)}: a frequency or noise value is not above zero")
    return frequency, total


def read_swing(path):
    """Read the swing record and return rows of peak, swing and THD by plot corner."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{shown(path)}: no such file")
    columns = ["corner", "peak_v", "vpp_mv", "thd_pct"]
    points = {name: [] for name in SWING_CORNERS.values()}

    # Read each row
    try:
        with open(path, newline="") as record:
            rows = list(csv.reader(record))
    except (OSError, ValueError, csv.Error) as error:
        raise InputError(f"{shown(path)}: not a CSV record ({type(error).__name__})") from None
    if not rows or [word.strip() for word in rows[0]] != columns:
        raise InputError(f"{shown(path)}: the header is not {','.join(columns)}")
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(columns):
            raise InputError(f"{shown(path)}:{number}: {len(row)} fields where {len(columns)} were expected")
        corner = row[0].strip()
        if corner not in SWING_CORNERS:
            raise InputError(f"{shown(path)}:{number}: unknown corner {corner!r}")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise InputError(f"{shown(path)}:{number}: not a row of numbers") from None
        if not np.all(np.isfinite(values)) or min(values) < 0:
            raise InputError(f"{shown(path)}:{number}: a value is negative or not finite")
        points[SWING_CORNERS[corner]].append(values)

    # Check every corner is there
    # The sweep stops a corner at its first point over 1 % THD, so a corner can hold few rows.
    for name, found in points.items():
        if not found:
            raise InputError(f"{shown(path)}: no rows for corner {name}")
    return {name: np.array(found) for name, found in points.items()}


def footer(fig, text):
    """Name the run at the figure's foot."""
    fig.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")


def save(fig, name):
    """Write the figure into doc/ and report it."""
    path = DOC / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote {shown(path)}")


def plot_zt(options):
    """Draw the transimpedance's magnitude and phase at the three corners."""
    responses = {}
    for corner in CORNERS:

        # Read one corner
        path = SPEC / "ac" / corner / "ac_dark.txt"
        table = read_table(path, 3)
        frequency = table[:, 0]
        check_rising(path, frequency, "frequency")
        if not frequency[0] <= PHASE_REFERENCE_HZ <= frequency[-1]:
            raise InputError(f"{shown(path)}: the frequencies do not span {PHASE_REFERENCE_HZ / 1e3:g} kHz")

        # Negate the inverting output
        zt = -(table[:, 1] + 1j * table[:, 2])

        # Unwrap phase, refer to 1 kHz
        phase = np.degrees(np.unwrap(np.angle(zt)))
        phase -= np.interp(np.log10(PHASE_REFERENCE_HZ), np.log10(frequency), phase)
        responses[corner] = (frequency, np.abs(zt) / 1e6, phase)

    # Draw magnitude and phase
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (frequency, magnitude, phase) in responses.items():
        top.loglog(frequency, magnitude, color=COLOURS[corner], label=corner)
        bottom.semilogx(frequency, phase, color=COLOURS[corner], label=corner)

    # Label the axes
    top.set_title(f"Transimpedance |Zt| and phase (0 deg at {PHASE_REFERENCE_HZ / 1e3:g} kHz), dark")
    top.set_ylabel("|Zt| (MOhm)")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, SIGNOFF_RUN)
    save(fig, "plot_zt.png")


def plot_noise(options):
    """Draw the input-referred current noise of transistors and model at the three corners."""
    spectra = {}

    # Read each corner
    for corner in CORNERS:
        transistors = read_spectrum(SPEC / "noise" / corner / "noise.txt")
        model = read_model(options.model_root / corner / "model_spectrum.txt")
        spectra[corner] = (transistors, model)

    # Draw transistors solid, model dashed
    fig, axes = plt.subplots(figsize=SIZE)
    for corner, ((frequency, noise), (model_frequency, model_noise)) in spectra.items():
        axes.loglog(frequency, noise * 1e15, color=COLOURS[corner], label=corner)
        axes.loglog(model_frequency, model_noise * 1e15, color=COLOURS[corner], linestyle="--")
    axes.plot([], [], color="gray", linestyle="--", label="model (dashed)")

    # Mark the specification limit
    limit = f"limit {NOISE_LIMIT_FA:g} fA/rtHz at {NOISE_LIMIT_HZ / 1e3:g} kHz"
    axes.hlines(NOISE_LIMIT_FA, NOISE_LIMIT_HZ / 2, NOISE_LIMIT_HZ * 2, color="tab:green", linewidth=3)
    axes.plot(NOISE_LIMIT_HZ, NOISE_LIMIT_FA, "o", color="tab:green", markersize=7, label=limit)
    axes.annotate("limit", (NOISE_LIMIT_HZ, NOISE_LIMIT_FA), xytext=(0, 10), textcoords="offset points",
                  ha="center", color="tab:green", fontsize=8)

    # Label the axes
    axes.set_title("Input-referred current noise")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise (fA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))

    # Name both runs
    model_note = "model bench" if options.model_root == MODEL else f"model from {options.model_root}"
    footer(fig, f"solid: {SIGNOFF_RUN}; dashed: {model_note}")
    save(fig, "plot_noise.png")


def plot_thd(options):
    """Draw THD against output swing at 1.08 V at the three corners."""
    points = read_swing(SWING)

    # Draw one line per corner
    fig, axes = plt.subplots(figsize=SIZE)
    for corner, values in points.items():
        axes.plot(values[:, 1], values[:, 2], marker="o", color=COLOURS[corner], label=corner)

    # Mark the specification limits
    axes.axhline(THD_LIMIT_PCT, color="gray", linestyle="--", label=f"limit {THD_LIMIT_PCT:g} % THD")
    axes.axvline(SWING_LIMIT_MV, color="tab:green", linestyle="--", label=f"limit {SWING_LIMIT_MV:g} mVpp")

    # Label the axes
    axes.set_title("THD against output swing, 1 kHz, supply 1.08 V")
    axes.set_xlabel("Output swing (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, SWING_RUN)
    save(fig, "plot_thd.png")


def plot_step(options):
    """Draw the output's answer to a light step at the three corners."""
    traces = {}
    for corner in CORNERS:

        # Read one corner
        path = SPEC / "recovery" / corner / "recovery_light.txt"
        table = read_table(path, 2)
        time = table[:, 0]

        # Check the run spans 0 to 200 ms
        check_rising(path, time, "time")
        if time[0] != 0 or time[-1] < 0.2 * (1 - 1e-6):
            raise InputError(f"{shown(path)}: the time does not run from 0 to 200 ms")
        traces[corner] = (time * 1e3, table[:, 1])

    # Draw the output
    fig, axes = plt.subplots(figsize=SIZE)
    for corner, (time, output) in traces.items():
        axes.plot(time, output, color=COLOURS[corner], label=corner)

    # Mark the step
    axes.axvline(1.0, color="gray", linestyle=":", label="light step")

    # Label the axes
    axes.set_title("Output after a 0 to 10 nA light step at 1 ms")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("V(OUT) (V)")
    axes.set_xlim(0, 200)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, SIGNOFF_RUN)
    save(fig, "plot_step.png")


PLOTS = {"zt": plot_zt, "noise": plot_noise, "thd": plot_thd, "step": plot_step}


def main(argv=None):
    """Draw the plots and return the exit code."""
    parser = argparse.ArgumentParser(description="Draw the datasheet plots into doc/ from the records in build/.")
    parser.add_argument("--only", choices=sorted(PLOTS), help="draw this plot only")
    parser.add_argument("--model-root", type=Path, default=MODEL,
                        help="folder of <corner>/model_spectrum.txt (default build/signoff/distia/spec/model)")
    options = parser.parse_args(argv)
    options.model_root = options.model_root.resolve()

    # Draw each plot in turn
    names = [options.only] if options.only else list(PLOTS)
    for name in names:
        try:
            PLOTS[name](options)
        except InputError as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
