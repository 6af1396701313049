#!/usr/bin/env python3
# ----------------------------------------------------------------------
# seed.py  Run deck's circuit with an operating point as nodesets
# ----------------------------------------------------------------------
# An operating-point bench solves one seed point by gmin stepping, writes
# its node voltages with wrnodev, and calls this script to get its own
# circuit back with those voltages as .nodeset lines. Sourced into the
# same ngspice run, that circuit starts Newton at the seed, which
# converges directly at the codes near it.
import re
import sys
from pathlib import Path

CONTROL = re.compile(r"^\.control\b", re.IGNORECASE | re.MULTILINE)
END = re.compile(r"^\.end\s*$", re.IGNORECASE | re.MULTILINE)
VOLTAGE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class SeedError(RuntimeError):
    pass


def nodesets(ic_text):
    """.nodeset lines from the .ic lines that wrnodev writes."""
    lines = []
    for number, line in enumerate(ic_text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = VOLTAGE.match(line)
        if not match:
            raise SeedError(f"line {number} is not a node voltage: {line.strip()[:60]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SeedError(f"line {number} has no number: {line.strip()[:60]}") from None
        if value != value or abs(value) == float("inf"):
            raise SeedError(f"line {number} is not finite: {line.strip()[:60]}")
        lines.append(f".nodeset v({match.group(1)}) = {match.group(2)}")
    if not lines:
        raise SeedError("no node voltages")
    return lines


def seeded_deck(deck_text, ic_text):
    """The deck's title, models and circuit, less its control section, with nodesets."""
    control = CONTROL.search(deck_text)
    if not control:
        raise SeedError("the deck has no .control section")
    circuit = deck_text[:control.start()]
    if END.search(circuit):
        raise SeedError("the deck ends before its .control section")
    return circuit.rstrip("\n") + "\n" + "\n".join(nodesets(ic_text)) + "\n.end\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: seed.py DECK IC_FILE OUT", file=sys.stderr)
        return 2
    deck, ic_file, out = map(Path, arguments)
    try:
        text = seeded_deck(deck.read_text(), ic_file.read_text())
    except (OSError, SeedError) as error:
        print(f"seed: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
