# ----------------------------------------------------------------------
# test_ramp_peak.py  Ramp peak code of the start-up bench
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

import spice_case

ROOT = Path(__file__).resolve().parents[1]
STARTUP = ROOT / "benches" / "startup.spice"
CASE = Path(__file__).resolve().parent / "cases" / "ramp_peak_case.spice"


def peak_block():
    return spice_case.lift_block(STARTUP, "* ramp peak", 'echo "ramp_peak =')


def run_case(tmp_path, first="3.0m", second="2.5m", iprog="2.0m", sign="", tstop="100u",
             scale="1"):
    return spice_case.run_case(tmp_path, CASE, peak_block(),
                               {"first": first, "second": second, "iprog": iprog,
                                "sign": sign, "tstop": tstop, "scale": scale})


@pytest.mark.parametrize("first, second", [("3.0m", "2.5m"), ("2.5m", "3.0m")])
def test_known_peak_in_both_orders(tmp_path, first, second):
    result, figures = run_case(tmp_path, first, second)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["ramp_peak"]) == pytest.approx(3.0 / 2.0, rel=1e-3)


def test_settled_current_without_spikes(tmp_path):
    result, figures = run_case(tmp_path, "0", "2.1m")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["ramp_peak"]) == pytest.approx(2.1 / 2.0, rel=1e-3)


def test_missing_programmed_current_fails(tmp_path):
    result, figures = run_case(tmp_path, iprog="0")
    assert result.returncode != 0
    assert "ramp_peak" not in figures


def test_swapped_sign_fails(tmp_path):
    result, figures = run_case(tmp_path, sign="-")
    assert result.returncode != 0
    assert "ramp_peak" not in figures


def test_short_transient_fails(tmp_path):
    result, figures = run_case(tmp_path, tstop="40u")
    assert result.returncode != 0
    assert "ramp_peak" not in figures


def test_circuit_that_never_started_prints_its_small_peak(tmp_path):
    # 3 nA against 2 mA: the peak is printed, and startup_final fails it
    result, figures = run_case(tmp_path, scale="1e-6")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["ramp_peak"]) == pytest.approx(3.0e-9 / 2.0e-3, rel=1e-3)
    assert "did not start" in result.stdout
