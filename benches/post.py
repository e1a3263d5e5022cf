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


# Blocks of the top level, by instance
BLOCKS = {"xbias": "bias_gm", "xinbias": "inbias", "xcg": "cgstage", "xota": "ota", "xcap": "capfb",
          "xpseudo": "pseudores", "xbuf": "buffer"}


def noise():
    """Input-referred current noise at 100 Hz, 1 kHz, 5 kHz and 10 Hz in fA/rtHz, and each block's share at three of them."""
    table = measure.read_table(folder() / "noise.txt", 2)
    frequency, density = table[:, 0], table[:, 1]
    figures = {
        "in_5k_fa": 1e15 * measure.value_at(frequency, density, 5e3),
        "in_1k_fa": 1e15 * measure.value_at(frequency, density, 1e3),
        "in_100_fa": 1e15 * measure.value_at(frequency, density, 100.0),
        "in_10_fa": 1e15 * measure.value_at(frequency, density, 10.0),
        "in_int_pa": 1e12 * measure.integrated_rms(frequency, density, 10.0, 10e3),
    }

    # Split the output noise among the blocks at three frequencies
    for label in ("100", "1k", "5k"):
        shares = measure.block_shares(measure.read_raw(folder() / f"noise_{label}.raw"))
        for instance, share in sorted(shares.items()):
            figures[f"share_{label}_{BLOCKS.get(instance, instance)}_pct"] = share
    measure.report(figures)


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
    """Phase margin of each loop gain that the loop bench wrote, the OTA's also with SETTLE high."""
    figures = {}
    for name, file in (("pm_deg", "loop_ota.txt"), ("servo_pm_deg", "loop_servo.txt"),
                       ("pm_settle_deg", "loop_ota_settle.txt")):
        frequency, gain = measure.ac_response(folder() / file)
        figures[name] = measure.phase_margin(frequency, gain)
    measure.report(figures)


# Length of each transient in benches/recovery.sp, and the time of its light step
RECOVERY_RUN = 0.2
LIGHT_STEP = 1e-3


def recovery():
    """Time from power-up and from a 0 to 10 nA light step until OUT stays within 5 mV of its level,
    and the time at which FAST falls after power-up."""
    finals = measure.read_numbers(folder() / "finals.txt", 2)
    supply = measure.read_numbers(folder() / "supply.txt", 1)[0]
    figures = {}
    for name, file, final, start in (("power_ms", "recovery_power.txt", finals[0], 0.0),
                                     ("light_ms", "recovery_light.txt", finals[1], LIGHT_STEP)):
        table = measure.read_table(folder() / file, 2)
        figures[name] = 1e3 * measure.settling_time(table[:, 0], table[:, 1], final, 5e-3, start, RECOVERY_RUN)

    # Time FAST after power-up, from the start
    fast = measure.read_table(folder() / "recovery_power_fast.txt", 2)
    figures["fast_power_release_ms"] = 1e3 * measure.last_fall(fast[:, 0], fast[:, 1], supply / 2, 0.0)
    measure.report(figures)


# Length of the run in benches/settle.sp, and the window over which the release step is read
SETTLE_RUN = 0.1
RELEASE_WINDOW = 50e-6


def settle():
    """Time from SETTLE falling until OUT stays within 5 mV of its level with SETTLE low, the time at
    which FAST falls, and how far OUT moves over the 50 us after it."""
    final, release = measure.read_numbers(folder() / "settle_finals.txt", 2)
    supply = measure.read_numbers(folder() / "settle_supply.txt", 1)[0]
    table = measure.read_table(folder() / "settle_out.txt", 2)
    time, output = table[:, 0], table[:, 1]
    fast = measure.read_table(folder() / "settle_fast.txt", 2)
    fall = measure.last_fall(fast[:, 0], fast[:, 1], supply / 2, release)
    measure.report({
        "settle_ms": 1e3 * measure.settling_time(time, output, final, 5e-3, release, SETTLE_RUN),
        "fast_release_ms": 1e3 * (fall - release),
        "settle_step_mv": 1e3 * measure.step_at(time, output, fall, RELEASE_WINDOW),
    })


# Length of the run in benches/power_down.sp
POWER_DOWN_RUN = 0.21


def power_down():
    """Time from SETTLE falling after a wake-up until OUT stays within 5 mV of its level."""
    final, release = measure.read_numbers(folder() / "power_down_finals.txt", 2)
    table = measure.read_table(folder() / "power_down_out.txt", 2)
    measure.report({
        "wake_ms": 1e3 * measure.settling_time(table[:, 0], table[:, 1], final, 5e-3, release, POWER_DOWN_RUN),
    })


def operating_points():
    """Refuse a run in which any operating point fell back to a transient one, and print how many
    needed source stepping."""
    measure.report({"op_source_stepped": measure.operating_points_converged(folder() / "run.log")})


def nothing():
    """A bench whose deck prints every figure itself."""


BENCHES = {"ac": ac, "noise": noise, "swing": swing, "loop": loop, "recovery": recovery, "settle": settle,
           "power_down": power_down, "idle": nothing, "pulse": nothing, "rd": nothing, "startup": nothing}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    measure.run(lambda: (operating_points(), BENCHES[sys.argv[1]]()))
