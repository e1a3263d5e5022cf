"""Warm start of a bench deck"""

import sys
from pathlib import Path


class WarmStartError(Exception):
    """A deck or a node file that is missing or garbled."""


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


def warm_deck(deck_text, ic_text):
    """The deck with a nodeset on every node, placed ahead of its control section."""
    deck_lines = deck_text.splitlines()
    starts = [index for index, line in enumerate(deck_lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise WarmStartError(f"the deck has {len(starts)} control sections where one was expected")
    cut = starts[0]
    return "\n".join(deck_lines[:cut] + nodesets(ic_text) + deck_lines[cut:]) + "\n"


def main(arguments):
    # Read the run's deck and the sweep's node voltages from the run folder
    name = arguments[0] if arguments else "run.sp"
    try:
        deck = Path(name).read_text()
        voltages = Path("warm.ic").read_text()
        text = warm_deck(deck, voltages)
    except (OSError, WarmStartError) as error:
        print(f"warm_start: {error}", file=sys.stderr)
        return 1

    # Write the deck that ngspice sources next
    Path("warm.sp").write_text(text)
    print(f"warm_start: {text.count('.nodeset')} nodesets written to warm.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
