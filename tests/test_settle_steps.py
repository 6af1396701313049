# ----------------------------------------------------------------------
# test_settle_steps.py  Step settling code of the function bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
FUNCTION = ROOT / "benches" / "function.spice"
CASE = Path(__file__).resolve().parent / "cases" / "settle_steps_case.spice"
UNIT = 0.3e-3


def settle_block():
    lines = FUNCTION.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "* step settling")
    end = next(i for i, line in enumerate(lines) if line.strip().startswith('echo "step_dip_width_down ='))
    return "\n".join(lines[start:end + 1])


def hold_table():
    """Starts, stops and codes as the block composes them."""
    text = re.sub(r"\n\+", " ", settle_block())
    table = {}
    for name in ("starts", "stops", "before", "after"):
        words = re.search(rf"^compose {name}\s+values (.*)$", text, re.M).group(1).split()
        table[name] = [float(w.rstrip("u")) * (1e-6 if w.endswith("u") else 1) for w in words]
    return [dict(zip(table, row)) for row in zip(*table.values())]


def current(holds, shapes):
    """PWL text: each hold at its programmed value unless shapes names it.

    A shape maps a hold's start (us) to a list of (time after start in s,
    current in A) points that replace the flat value.
    """
    points = [(0.0, 7 * UNIT)]
    for hold in holds:
        start, stop = hold["starts"], hold["stops"]
        base = hold["after"] * UNIT
        shape = shapes.get(round(start * 1e6), [(1e-9, base), (stop - start, base)])
        points += [(start + offset, value) for offset, value in shape]
    return " ".join(f"{t:.9g} {i:.6g}" for t, i in points)


def width_sources():
    """The function bench's width code sources, as written there."""
    lines = re.findall(r"^VW[0-3]\s.*$", FUNCTION.read_text(), re.M)
    assert len(lines) == 4
    return "\n".join(lines)


def run_case(tmp_path, shapes, iref="10u", stop=None):
    holds = hold_table()
    values = {"ilna": current(holds, shapes), "iref": iref,
              "stop": stop or f"{holds[-1]['stops'] * 1e6:g}u",
              "widthsources": width_sources()}
    return spice_case.run_case(tmp_path, CASE, settle_block(), values)


def overshoot(programmed, excess, length, hold):
    high = programmed * (1 + excess)
    return [(1e-9, high), (length, high), (length + 1e-9, programmed), (hold, programmed)]


def dip(programmed, depth, hold):
    low = programmed * depth
    return [(1e-9, low), (1e-6, low), (1e-6 + 1e-9, programmed), (hold, programmed)]


def smoothed_settle(excess, length):
    """Last time the 200 ns mean of a flat excess step is outside 3%."""
    return 1e6 * length + 0.1 - 0.2 * 0.03 / excess


@pytest.mark.parametrize("first, second", [((0.10, 2e-6), (0.20, 1e-6)),
                                           ((0.20, 1e-6), (0.10, 2e-6))])
def test_known_settle_and_peak_in_both_orders(tmp_path, first, second):
    # 504 us: WIDTH 0 to 15 at CUR 7; 552 us: CUR 1 to 4 at WIDTH 7
    shapes = {504: overshoot(7 * UNIT, *first, 12e-6),
              552: overshoot(4 * UNIT, *second, 12e-6)}
    result, figures = run_case(tmp_path, shapes)
    assert result.returncode == 0, result.stdout + result.stderr
    worst = max(smoothed_settle(*first), smoothed_settle(*second))
    assert float(figures["settle_us"]) == pytest.approx(worst, abs=0.02)
    assert float(figures["step_peak"]) == pytest.approx(1.2, rel=1e-3)
    assert float(figures["step_dip"]) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_known_dip_in_both_orders(tmp_path, first, second):
    # 528 us: WIDTH 15 to 1 at CUR 1; 564 us: WIDTH 7 to 8 at CUR 4
    shapes = {528: dip(1 * UNIT, first, 12e-6), 564: dip(4 * UNIT, second, 12e-6)}
    result, figures = run_case(tmp_path, shapes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["step_dip"]) == pytest.approx(0.2, rel=1e-3)
    assert float(figures["settle_us"]) == pytest.approx(smoothed_settle(0.8, 1e-6), abs=0.02)


@pytest.mark.parametrize("up, down", [(0.2, 0.5), (0.5, 0.2)])
def test_known_dip_by_width_direction_in_both_orders(tmp_path, up, down):
    # 504 us: WIDTH 0 to 15 at CUR 7 (up); 528 us: WIDTH 15 to 1 at CUR 1
    # (down)
    shapes = {504: dip(7 * UNIT, up, 12e-6), 528: dip(1 * UNIT, down, 12e-6)}
    result, figures = run_case(tmp_path, shapes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["step_dip_width_up"]) == pytest.approx(up, rel=1e-3)
    assert float(figures["step_dip_width_down"]) == pytest.approx(down, rel=1e-3)
    assert float(figures["step_dip"]) == pytest.approx(0.2, rel=1e-3)


def test_step_to_zero_is_banded_on_the_value_before(tmp_path):
    # 588 us: CUR 4 to 0; 0.1 mA for 3 us, then a tail from 30 to 20 uA
    # that stays inside 3% of 1.2 mA but far outside 3% of itself.
    shapes = {588: [(1e-9, 100e-6), (3e-6, 100e-6), (3e-6 + 1e-9, 30e-6), (12e-6, 20e-6)]}
    result, figures = run_case(tmp_path, shapes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["settle_us"]) == pytest.approx(3.0, abs=0.05)


def test_missing_reference_fails(tmp_path):
    result, figures = run_case(tmp_path, {}, iref="0")
    assert result.returncode != 0
    assert "no reference current" in result.stdout
    assert "settle_us" not in figures
    assert "step_dip" not in figures


def test_short_run_fails(tmp_path):
    result, figures = run_case(tmp_path, {}, stop="600u")
    assert result.returncode != 0
    assert "before the last hold" in result.stdout
    assert "settle_us" not in figures
