# ----------------------------------------------------------------------
# test_loop_probe.py  Tian probe code of the loop bench
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.spice"
CASE = Path(__file__).resolve().parent / "cases" / "two_pole_loop.spice"


def probe_block():
    lines = LOOP.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "* voltage injection")
    end = next(i for i, line in enumerate(lines) if line.strip() == "destroy $currentplot")
    block = lines[start:end + 1]
    indent = min(len(line) - len(line.lstrip()) for line in block if line.strip())
    return "\n".join(line[indent:] for line in block)


def run_case(tmp_path, gain2):
    return spice_case.run_case(tmp_path, CASE, probe_block(), {"gain2": gain2})


def closed_form():
    f = np.logspace(2, 9, 14001)
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 100e-12)
    z2 = 1 / (1 / 20e3 + s * 1e-12 + 1 / 50e3 + s * 0.5e-12)
    loop = 0.5e-3 * z1 * 1e-3 * z2
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    margin = 180 + np.degrees(np.angle(loop[k]))
    low = 20 * np.log10(np.abs(loop[np.searchsorted(f, 1e3)]))
    return margin, low


def test_known_margin(tmp_path):
    result, figures = run_case(tmp_path, "1m")
    assert result.returncode == 0, result.stdout + result.stderr
    margin, low = closed_form()
    assert margin == pytest.approx(43.6, abs=0.5)
    assert float(figures["failed"]) == 0
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures["loop_gain_db"]) == pytest.approx(low, abs=0.2)


def test_positive_loop_is_refused(tmp_path):
    result, figures = run_case(tmp_path, "-1m")
    assert float(figures["failed"]) == 1
    assert float(figures["pm_deg"]) == 999


def test_block_is_found():
    block = probe_block()
    assert block.startswith("* voltage injection")
    assert "let gain =" in block
