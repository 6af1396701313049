# ----------------------------------------------------------------------
# test_window_measures.py  Measurement code of the window and brownout
# benches, on known currents
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
WINDOW = ROOT / "benches" / "window.spice"
BROWNOUT = ROOT / "benches" / "brownout.spice"
CASE = Path(__file__).resolve().parent / "cases" / "window_case.spice"
IREF = 10e-6
UNIT = 0.3e-3          # 50 x 0.6 x I_REF


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def flat_with_steps(level, steps, stop):
    """A flat level with, for each (start, excess, length), a step up."""
    points = [(0.0, level)]
    for start, excess, length in sorted(steps):
        points += [(start, level), (start + 1e-9, level * (1 + excess)),
                   (start + length, level * (1 + excess)), (start + length + 1e-9, level)]
    return points + [(stop, level)]


def smoothed_settle(excess, length):
    """Last time the 200 ns mean of a flat excess step is outside 3%."""
    return 1e6 * length + 0.1 - 0.2 * 0.03 / excess


def run(tmp_path, deck, first, last, ilna, win, rf, hold="0 0", iref=IREF, stop="56u"):
    block = spice_case.lift_block(deck, first, last)
    values = {"ilna": pwl(ilna), "win": win, "rf": rf, "hold": hold,
              "iref": f"{iref:g}", "stop": stop}
    return spice_case.run_case(tmp_path, CASE, block, values)


# ----------------------------------------------------------------------
# Window bench: steps at 20, 32 and 44 us, holds of 12 us
# ----------------------------------------------------------------------
WIN_OPEN = "0 0 20.01u 0 20.02u 1.8 21u 1.8 21.01u 0 32.01u 0 32.02u 1.8 33u 1.8 33.01u 0 44.01u 0 44.02u 1.8 45u 1.8 45.01u 0 56u 0"


def run_window(tmp_path, steps, offset_mv=(1.0, 1.0, 1.0), win=WIN_OPEN, iref=IREF):
    level = 7 * UNIT
    rf = ["0 0.6"]
    for start, mv in zip((20e-6, 32e-6, 44e-6), offset_mv):
        rf.append(f"{start + 0.9e-6:.9g} {0.6 + mv * 1e-3:.9g} {start + 1.1e-6:.9g} {0.6 + mv * 1e-3:.9g} {start + 1.2e-6:.9g} 0.6")
    return run(tmp_path, WINDOW, "set tranplot = $curplot", 'echo "settle_us =',
               flat_with_steps(level, steps, 56e-6), win, " ".join(rf), iref=iref)


@pytest.mark.parametrize("first, second", [((0.10, 2e-6), (0.20, 1e-6)),
                                           ((0.20, 1e-6), (0.10, 2e-6))])
def test_window_known_settle_in_both_orders(tmp_path, first, second):
    result, figures = run_window(tmp_path, [(20e-6, *first), (44e-6, *second)])
    assert result.returncode == 0, result.stdout + result.stderr
    worst = max(smoothed_settle(*first), smoothed_settle(*second))
    assert float(figures["settle_us"]) == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("offsets", [(2.5, -4.0, 1.0), (-1.0, 4.0, -2.5)])
def test_window_largest_offset_at_the_close_in_both_orders(tmp_path, offsets):
    result, figures = run_window(tmp_path, [], offset_mv=offsets)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["close_offset_mv"]) == pytest.approx(4.0, abs=0.05)
    shut = [float(x) for x in re.findall(r"window shut after (\S+) us", result.stdout)]
    assert shut == pytest.approx([1.0, 1.0, 1.0], abs=0.02)


def test_window_that_never_opens_fails(tmp_path):
    result, figures = run_window(tmp_path, [], win="0 0 56u 0")
    assert result.returncode != 0
    assert "WIN never rose" in result.stdout
    assert "settle_us" not in figures


def test_window_without_reference_fails(tmp_path):
    result, figures = run_window(tmp_path, [], iref=0.0)
    assert result.returncode != 0
    assert "no reference or no LNA current" in result.stdout


# ----------------------------------------------------------------------
# Brownout bench: dips from 40, 102, 164 and 226 us, returns 11 us later
# ----------------------------------------------------------------------
RETURNS = (51e-6, 113e-6, 175e-6, 237e-6)


def run_brownout(tmp_path, overshoots, iref=IREF):
    """overshoots: {return index: (excess, length)} after each return."""
    level = 7 * UNIT
    steps = [(RETURNS[k], excess, length) for k, (excess, length) in overshoots.items()]
    return run(tmp_path, BROWNOUT, "set tranplot = $curplot", 'echo "brownout_settle_us =',
               flat_with_steps(level, steps, 288e-6), "0 0", "0 0.6", iref=iref, stop="288u")


@pytest.mark.parametrize("one, two", [((0.30, 2e-6), (0.15, 4e-6)), ((0.15, 4e-6), (0.30, 2e-6))])
def test_brownout_known_peak_and_settle_in_both_orders(tmp_path, one, two):
    result, figures = run_brownout(tmp_path, {0: one, 2: two})
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["brownout_peak"]) == pytest.approx(1.30, rel=1e-3)
    worst = max(smoothed_settle(*one), smoothed_settle(*two))
    assert float(figures["brownout_settle_us"]) == pytest.approx(worst, abs=0.02)


def test_brownout_without_reference_fails(tmp_path):
    result, figures = run_brownout(tmp_path, {}, iref=0.0)
    assert result.returncode != 0
    assert "no reference current" in result.stdout
    assert "brownout_peak" not in figures
