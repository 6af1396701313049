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
