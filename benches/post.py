"""Bench post-processing"""

import os
import sys
from pathlib import Path

import measure


def folder():
    """The run folder that the sign-off names, or the current one when run by hand."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def frequency_figures(path, suffix=""):
    """Transimpedance at 5 kHz, bandwidth and phase flatness of one .ac record of V(OUT) per ampere of I_ph."""
    frequency, response = measure.ac_response(path)
    transimpedance = measure.inverted(response)
    magnitude = abs(transimpedance)
    return {
        f"zt_5k{suffix}_mohm": measure.value_at(frequency, magnitude, 5e3) / 1e6,
        f"zt_1k{suffix}_mohm": measure.value_at(frequency, magnitude, 1e3) / 1e6,
        f"bw{suffix}_khz": measure.bandwidth(frequency, transimpedance) / 1e3,
        f"phase_dev{suffix}_deg": measure.phase_deviation(frequency, transimpedance),
    }


def ac():
    """Figures of the ac bench, dark and with 10 nA of DC light."""
    figures = frequency_figures(folder() / "ac_dark.txt")
    figures |= frequency_figures(folder() / "ac_light.txt", "_light")
    measure.report(figures)


def noise():
    """Input-referred current noise at 5 kHz and 10 Hz, in fA/rtHz."""
    table = measure.read_table(folder() / "noise.txt", 2)
    frequency, density = table[:, 0], table[:, 1]
    measure.report({
        "in_5k_fa": 1e15 * measure.value_at(frequency, density, 5e3),
        "in_10_fa": 1e15 * measure.value_at(frequency, density, 10.0),
    })


def swing():
    """Peak-to-peak and THD of the last periods of the swing bench's output."""
    table = measure.read_table(folder() / "swing.txt", 2)
    time, output = table[:, 0], table[:, 1]
    fundamental, periods = 1e3, 5
    measure.report({
        "vpp_mv": 1e3 * measure.peak_to_peak(time, output, fundamental, periods),
        "thd_pct": measure.thd_percent(time, output, fundamental, periods),
    })


def loop():
    """Phase margin of each loop gain that the loop bench wrote."""
    figures = {}
    for name, file in (("pm_deg", "loop_ota.txt"), ("servo_pm_deg", "loop_servo.txt")):
        frequency, gain = measure.ac_response(folder() / file)
        figures[name] = measure.phase_margin(frequency, gain)
    measure.report(figures)


BENCHES = {"ac": ac, "noise": noise, "swing": swing, "loop": loop}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    measure.run(BENCHES[sys.argv[1]])
