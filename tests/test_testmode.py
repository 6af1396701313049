# ----------------------------------------------------------------------
# test_testmode.py  Shift and reading code of the test-mode bench
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
TESTMODE = ROOT / "benches" / "testmode.spice"
CASE = Path(__file__).resolve().parent / "cases" / "testmode_case.spice"

KNOWN = {"base1": "2.0", "base0": "0.3", "first": "2.06", "second": "2.05",
         "pad1": "0.702", "pad0": "0.6965", "rfnode": "RF_BIAS"}


def control_block():
    lines = TESTMODE.read_text().splitlines()
    start = lines.index(".control")
    end = lines.index(".endc")
    return "\n".join(lines[start:end + 1])


def run_case(tmp_path, **changes):
    values = dict(KNOWN, **changes)
    return spice_case.run_case(tmp_path, CASE, control_block(), values)


@pytest.mark.parametrize("first, second", [("2.06", "2.05"), ("2.05", "2.06")])
def test_known_spike_and_reading_in_both_orders(tmp_path, first, second):
    result, figures = run_case(tmp_path, first=first, second=second)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["test_shift_pct"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["rf_bias_read_mv"]) == pytest.approx(3.5, rel=1e-3)


def test_dip_and_reading_of_the_other_code(tmp_path):
    result, figures = run_case(tmp_path, first="2.02", second="2.01",
                               pad1="0.6955", pad0="0.702")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["test_shift_pct"]) == pytest.approx(2.8, rel=1e-3)
    assert float(figures["rf_bias_read_mv"]) == pytest.approx(4.5, rel=1e-3)


def test_unbiased_lna_fails(tmp_path):
    result, figures = run_case(tmp_path, base1="0", first="0", second="0")
    assert result.returncode != 0
    assert "test_shift_pct" not in figures
    assert "rf_bias_read_mv" not in figures


def test_missing_rf_bias_fails(tmp_path):
    result, figures = run_case(tmp_path, rfnode="RF_BIAZ")
    assert result.returncode != 0
    assert "rf_bias_read_mv" not in figures
