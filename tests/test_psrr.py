# ----------------------------------------------------------------------
# test_psrr.py  Ripple figures of the supply-ripple bench
# ----------------------------------------------------------------------
import math
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
PSRR = ROOT / "benches" / "psrr.spice"
CASE = Path(__file__).resolve().parent / "cases" / "psrr_case.spice"


def ripple_block():
    return spice_case.lift_block(PSRR, "* ripple figures", "* end of ripple figures")


def run_case(tmp_path, first, second, ilnadc="1e-3"):
    return spice_case.run_case(tmp_path, CASE, ripple_block(),
                               {"first": first, "second": second, "ilnadc": ilnadc})


@pytest.mark.parametrize("first, second", [("52.63", "111.1"), ("111.1", "52.63")])
def test_worst_ripple_in_both_orders(tmp_path, first, second):
    result, figures = run_case(tmp_path, first, second)
    assert result.returncode == 0, result.stdout + result.stderr
    # 111.1 ohm under 1 kohm puts 0.1 of the ripple on RF_BIAS, 20 dB
    assert float(figures["rejection_dc_db"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["rejection_1mhz_db"]) == pytest.approx(20.0, abs=0.01)
    # 2 uA per volt times 0.1 on 1 mA is 0.02 %/V
    assert float(figures["lna_ripple_dc_pct_v"]) == pytest.approx(0.02, rel=1e-3)
    assert float(figures["lna_ripple_1mhz_pct_v"]) == pytest.approx(0.02, rel=1e-3)


def test_known_rejection_is_positive(tmp_path):
    result, figures = run_case(tmp_path, "52.63", "52.63")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["rejection_dc_db"]) == pytest.approx(-20 * math.log10(0.05), abs=0.01)


def test_missing_lna_current_fails(tmp_path):
    result, figures = run_case(tmp_path, "52.63", "111.1", ilnadc="0")
    assert result.returncode != 0
    assert "rejection_dc_db" not in figures
