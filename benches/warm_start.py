"""Warm start of a bench deck"""

import re
import subprocess
import sys
from pathlib import Path

# Supply steps of the seed sweep, tried in turn until one reaches the top.
# Each is a different path through the OTA's turn-on near 0.49 V, and any
# one of them can lose a point there.
STEPS = ("10m", "20m", "5m", "15m", "7m")

# Bench states that the seed sweep can take, as ngspice control lines
STATES = {
    "dark": [],
    "settle_high": ["alter @vsettle[dc] = $&vsupply",
                    "alter @vsettle[pulse] = [ $&vsupply $&vsupply 0 10n 10n 1 2 ]"],
}


class WarmStartError(Exception):
    """A deck or a node file that is missing or garbled, or a seed that never converged."""


def nodesets(ic_text):
    """Turn the '.ic v(NODE) = VALUE' lines that ngspice's wrnodev writes into .nodeset lines.

    Nodes named with '#' are a device's own internal nodes or branches, which a
    nodeset cannot name, so they are left out.
    """
    lines = []
    for number, line in enumerate(ic_text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 4 or words[0] != ".ic" or words[2] != "=" or not words[1].startswith("v("):
            raise WarmStartError(f"line {number} is not a node voltage: {line.strip()[:60]!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise WarmStartError(f"line {number} has no number: {line.strip()[:60]!r}") from None
        if value != value or abs(value) > 10:
            raise WarmStartError(f"line {number} holds {value:g} V, not a converged voltage")
        if "#" not in words[1]:
            lines.append(f".nodeset {words[1]}={value:.9g}")
    if not lines:
        raise WarmStartError("no node voltages")
    return lines


def split_deck(deck_text):
    """The deck's lines ahead of its one control section, and the lines from it on."""
    deck_lines = deck_text.splitlines()
    starts = [index for index, line in enumerate(deck_lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise WarmStartError(f"the deck has {len(starts)} control sections where one was expected")
    return deck_lines[:starts[0]], deck_lines[starts[0]:]


def warm_deck(deck_text, ic_text):
    """The deck with a nodeset on every node, placed ahead of its control section."""
    netlist, control = split_deck(deck_text)
    return "\n".join(netlist + nodesets(ic_text) + control) + "\n"


def seed_deck(deck_text, step, state):
    """The deck with a control section that sweeps VDD up from 0 V and writes every node's voltage.

    The photodiode's dark current is taken out, because below half a volt of
    supply it drives IN far below VSS. A point that fails steps gmin before the
    sources and is given up with a 2 ns transient in place of one whose
    timestep collapses. None of this reaches the bench's figures, which come
    from the operating points that start from these voltages.
    """
    netlist, control = split_deck(deck_text)
    ends = [index for index, line in enumerate(control) if line.strip().lower() == ".endc"]
    if not ends:
        raise WarmStartError("the deck's control section has no end")
    tail = [line for line in control[ends[0] + 1:] if line.strip().lower() != ".end"]
    dark = []
    if any(line.lower().startswith("xdiode ") for line in netlist):
        dark = ["alter @i.xdiode.idark[dc] = 0"]
    elif any(line.lower().startswith("idark ") for line in netlist):
        dark = ["alter @idark[dc] = 0"]
    sweep = [".control", "optran 1 1 1 1n 2n 0", *dark, "let vsupply = @vdd[dc]", *STATES[state],
             f"dc vdd 0 $&vsupply {step}", "let points = length(v(vdd))", "print vsupply points", "wrnodev warm.ic",
             ".endc"]
    return "\n".join(netlist + sweep + tail + [".end"]) + "\n"


def printed(log, name):
    """The value that a seed sweep's log printed under a name, or 0 when it printed none."""
    match = re.search(rf"^(?:\w+\.)?{name}\s*=\s*(\S+)", log, re.M)
    try:
        return float(match.group(1)) if match else 0.0
    except ValueError:
        return 0.0


def seed(deck_text, state):
    """Run seed sweeps in their own ngspice until one reaches the top of the supply, and return its voltages."""
    for step in STEPS:
        Path("warm.ic").unlink(missing_ok=True)
        Path("warm_seed.sp").write_text(seed_deck(deck_text, step, state))
        done = subprocess.run(["ngspice", "-b", "warm_seed.sp"], capture_output=True, text=True)
        log = done.stdout + done.stderr
        Path(f"warm_seed_{step}.log").write_text(log)

        # Count the points a whole sweep has, and check every node's voltage
        wanted = round(printed(log, "vsupply") / (float(step[:-1]) * 1e-3)) + 1
        whole = printed(log, "points") >= wanted > 1 and "aborted" not in log
        try:
            voltages = Path("warm.ic").read_text()
            nodesets(voltages)
        except (OSError, WarmStartError):
            whole = False
        print(f"warm_start: seed sweep in {step}V steps {'reached' if whole else 'did not reach'} the top")
        if whole:
            return voltages
    raise WarmStartError("no seed sweep reached the top of the supply")


def main(arguments):
    # Read the run's deck, seed its nodes and write the deck that ngspice sources next
    name = arguments[0] if arguments else "run.sp"
    state = arguments[1] if len(arguments) > 1 else "dark"
    try:
        if state not in STATES:
            raise WarmStartError(f"no bench state {state}")
        deck = Path(name).read_text()
        text = warm_deck(deck, seed(deck, state))
    except (OSError, WarmStartError) as error:
        print(f"warm_start: {error}", file=sys.stderr)
        return 1
    Path("warm.sp").write_text(text)
    print(f"warm_start: {text.count('.nodeset')} nodesets written to warm.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
