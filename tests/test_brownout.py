# ----------------------------------------------------------------------
# test_brownout.py  Peak and settling code of the brownout bench
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
BROWNOUT = ROOT / "benches" / "brownout.spice"
CASE = Path(__file__).resolve().parent / "cases" / "brownout_case.spice"

STARTS = (40e-6, 102e-6, 164e-6, 226e-6)
RETURNS = (51e-6, 113e-6, 175e-6, 237e-6)
PROGRAMMED = 2.1e-3


def measure_block():
    return spice_case.lift_block(BROWNOUT, "let tlast = time[length(time) - 1]",
                                 'echo "brownout_settle_us =')


def current_pwl(returns, sign=1.0):
    """LNA current: zero in each dip, then ratio x programmed for a time."""
    points = [(0.0, PROGRAMMED)]
    for start, back, (ratio, high) in zip(STARTS, RETURNS, returns):
        points += [(start, PROGRAMMED), (start + 1e-6, 0.0), (back, 0.0),
                   (back + 10e-9, ratio * PROGRAMMED), (back + high, ratio * PROGRAMMED),
                   (back + high + 10e-9, PROGRAMMED)]
    points.append((288e-6, PROGRAMMED))
    return " ".join(f"{t:.9g} {sign * i:.9g}" for t, i in points)


def run_case(tmp_path, returns, iref="10u", tstop="288u", sign=1.0):
    return spice_case.run_case(tmp_path, CASE, measure_block(),
                               {"pwl": current_pwl(returns, sign), "iref": iref,
                                "tstop": tstop})


QUIET = [(1.01, 0.3e-6), (1.01, 0.3e-6)]


@pytest.mark.parametrize("returns", [
    [(1.2, 2e-6), (1.1, 1e-6)] + QUIET,
    [(1.1, 1e-6), (1.2, 2e-6)] + QUIET,
])
def test_known_peak_and_settling_in_both_orders(tmp_path, returns):
    result, figures = run_case(tmp_path, returns)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["brownout_peak"]) == pytest.approx(1.2, rel=1e-3)
    # the centred 200 ns average of a 20% step leaves 3% once less than
    # 15% of it covers the step, 70 ns after the step's end at 2.01 us
    assert float(figures["brownout_settle_us"]) == pytest.approx(2.08, abs=0.02)


def test_current_that_never_comes_back_reads_the_whole_window(tmp_path):
    result, figures = run_case(tmp_path, [(1.5, 49.9e-6)] + [(1.01, 0.3e-6)] * 3)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["brownout_settle_us"]) > 49


def test_dead_reference_fails(tmp_path):
    result, figures = run_case(tmp_path, [(1.2, 2e-6)] * 4, iref="0.5u")
    assert result.returncode != 0
    assert "brownout_peak" not in figures


def test_swapped_sign_fails(tmp_path):
    result, figures = run_case(tmp_path, [(1.2, 2e-6)] * 4, sign=-1.0)
    assert result.returncode != 0
    assert "brownout_peak" not in figures


def test_short_transient_fails(tmp_path):
    result, figures = run_case(tmp_path, [(1.2, 2e-6)] * 4, tstop="200u")
    assert result.returncode != 0
    assert "brownout_peak" not in figures
