# ----------------------------------------------------------------------
# spice_case.py  Run a bench's measurement on a known test case
# ----------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest


def run_case(tmp_path, case, measurement, values):
    """Run case with its '* MEASUREMENT' line replaced and {names} filled.

    Returns the ngspice result and the 'name = value' figures it printed.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = case.read_text().replace("* MEASUREMENT", measurement)
    for name, value in values.items():
        deck = deck.replace("{" + name + "}", value)
    path = tmp_path / "case.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


def lift_block(deck, first, last):
    """Lines of deck from the line equal to first to the first line after
    it that starts with last, both kept, stripped of their shared indent."""
    lines = deck.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == first)
    end = next(i for i in range(start, len(lines)) if lines[i].strip().startswith(last))
    block = lines[start:end + 1]
    indent = min(len(line) - len(line.lstrip()) for line in block if line.strip())
    return "\n".join(line[indent:] for line in block)
