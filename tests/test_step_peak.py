# ----------------------------------------------------------------------
# test_step_peak.py  Step peak code of the function bench
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
FUNCTION = ROOT / "benches" / "function.spice"
CASE = Path(__file__).resolve().parent / "cases" / "step_peak_case.spice"


def peak_block():
    return spice_case.lift_block(FUNCTION, "* step peaks", 'echo "step_peak =')


def run_case(tmp_path, first, second, iref):
    return spice_case.run_case(tmp_path, CASE, peak_block(),
                               {"first": first, "second": second, "iref": iref})


@pytest.mark.parametrize("first, second", [("3.0m", "2.5m"), ("2.5m", "3.0m")])
def test_known_peak_in_both_orders(tmp_path, first, second):
    result, figures = run_case(tmp_path, first, second, "10u")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["step_peak"]) == pytest.approx(3.0 / 2.1, rel=1e-3)


def test_missing_reference_fails(tmp_path):
    result, figures = run_case(tmp_path, "3.0m", "2.5m", "0")
    assert result.returncode != 0
    assert "step_peak" not in figures
