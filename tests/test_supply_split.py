# ----------------------------------------------------------------------
# test_supply_split.py  Split-supply error of the supply_split bench
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "supply_split.spice"
CASE = Path(__file__).resolve().parent / "cases" / "supply_split_case.spice"

SMALL = "1.001m 1.0005m 1m 0.9995m"
LARGE = "0.99m 1.002m 1m 1.004m"


def split_block():
    return spice_case.lift_block(BENCH, "* split error", "* end of split error")


def run_case(tmp_path, first, second):
    return spice_case.run_case(tmp_path, CASE, split_block(), {"first": first, "second": second})


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_worst_split_in_both_orders(tmp_path, first, second):
    result, figures = run_case(tmp_path, first, second)
    assert result.returncode == 0, result.stdout + result.stderr
    # 0.99 mA against 1 mA at VLNA = VDD is 1.0%, never -1.0%
    assert float(figures["split_error_pct"]) == pytest.approx(1.0, rel=1e-6)


def test_reference_point_is_the_third(tmp_path):
    result, figures = run_case(tmp_path, "2m 1m 1m 1m", SMALL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["split_error_pct"]) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("garbled", ["1m 1m 1m", "1m 1m 0 1m"])
def test_short_sweep_or_dead_lna_fails(tmp_path, garbled):
    result, figures = run_case(tmp_path, SMALL, garbled)
    assert result.returncode != 0
    assert "split_error_pct" not in figures
