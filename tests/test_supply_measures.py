# ----------------------------------------------------------------------
# test_supply_measures.py  Measurement code of the supply bench (largest
# over the TEST codes) and of the split-supply bench's VLNA step
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = ROOT / "benches" / "supply.spice"
SPLIT = ROOT / "benches" / "supply_split.spice"
CASE = Path(__file__).resolve().parent / "cases" / "supply_case.spice"


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def segments(levels):
    """The IP's current (A) in each 20 us TEST segment after 100 us."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        start = 100e-6 + 20e-6 * k
        points += [(start + 1e-9, level), (start + 20e-6, level)]
    return points


def run_supply(tmp_path, levels, ilna=-2.6e-3, stop="200u"):
    block = spice_case.lift_block(SUPPLY, "let tlast = time[length(time) - 1]", 'echo "idd_ua =')
    values = {"x": "XB", "isup": pwl(segments(levels)), "ilna": f"0 {ilna:g} 200u {ilna:g}",
              "stop": stop}
    return spice_case.run_case(tmp_path, CASE, block, values)


# ISUP carries the level written from VSUP's plus node to ground, so
# -i(vsup) is that level, as the bench reads its supply.
@pytest.mark.parametrize("levels, worst", [((112e-6, 140e-6, 139e-6, 100e-6, 101e-6), "test10_pad_held"),
                                           ((140e-6, 112e-6, 139e-6, 101e-6, 100e-6), "test01")])
def test_supply_takes_the_largest_code_in_both_orders(tmp_path, levels, worst):
    result, figures = run_supply(tmp_path, list(levels))
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["idd_ua"]) == pytest.approx(140.0, rel=1e-4)
    assert f"supply: largest at {worst}" in result.stdout


def test_supply_without_lna_current_fails(tmp_path):
    result, figures = run_supply(tmp_path, [110e-6] * 5, ilna=0.0)
    assert result.returncode != 0
    assert "LNA not biased" in result.stdout
    assert "idd_ua" not in figures


def test_supply_short_run_fails(tmp_path):
    result, figures = run_supply(tmp_path, [110e-6] * 5, stop="150u")
    assert result.returncode != 0
    assert "transient stopped" in result.stdout


# ----------------------------------------------------------------------
# Split-supply bench: the VLNA step from 1 us, settling within 3%
# ----------------------------------------------------------------------
def run_step(tmp_path, excess, length, final=2.16e-3, stop="20u"):
    block = spice_case.lift_block(SPLIT, "let tlast = time[length(time) - 1]", 'echo "vlna_step_settle_us =')
    # the block reads the LNA current as -i(vlna) - i(v.xbench.vivlna);
    # ILNAS carries it from VLNA's plus node to ground
    high = final * (1 + excess)
    ilna = pwl([(0.0, final), (1e-6, final), (1e-6 + 1e-9, high), (1e-6 + length, high),
                (1e-6 + length + 1e-9, final), (20e-6, final)])
    values = {"x": "XBENCH", "isup": "0 0 20u 0", "ilna": ilna, "stop": stop}
    return spice_case.run_case(tmp_path, CASE, block, values)


@pytest.mark.parametrize("excess, length", [(0.10, 2e-6), (0.20, 3e-6)])
def test_vlna_step_known_settling(tmp_path, excess, length):
    result, figures = run_step(tmp_path, excess, length)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = 1e6 * length + 0.1 - 0.2 * 0.03 / excess
    assert float(figures["vlna_step_settle_us"]) == pytest.approx(expected, abs=0.02)


def test_vlna_step_without_lna_current_fails(tmp_path):
    result, figures = run_step(tmp_path, 0.1, 2e-6, final=0.0)
    assert result.returncode != 0
    assert "LNA not biased" in result.stdout
    assert "vlna_step_settle_us" not in figures
