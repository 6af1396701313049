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
SUB = Path(__file__).resolve().parent / "cases" / "two_pole_loop_sub.spice"


def probe_block():
    lines = LOOP.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "* voltage injection")
    end = next(i for i, line in enumerate(lines) if line.strip() == "destroy $currentplot")
    block = lines[start:end + 1]
    indent = min(len(line) - len(line.lstrip()) for line in block if line.strip())
    return "\n".join(line[indent:] for line in block)


def run_case(tmp_path, gain2, iwin="0", itail="0"):
    return spice_case.run_case(tmp_path, CASE, probe_block(),
                               {"gain2": gain2, "iwin": iwin, "itail": itail})


def run_sub(tmp_path, probe, gainrf="1m", gainpad="1m"):
    return spice_case.run_case(tmp_path, SUB, probe_block(),
                               {"probe": str(probe), "gainrf": gainrf, "gainpad": gainpad})


def closed_form(gain2=1e-3):
    f = np.logspace(2, 9, 14001)
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 100e-12)
    z2 = 1 / (1 / 20e3 + s * 1e-12 + 1 / 50e3 + s * 0.5e-12)
    loop = 0.5e-3 * z1 * gain2 * z2
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    margin = 180 + np.degrees(np.angle(loop[k]))
    low = 20 * np.log10(np.abs(loop[np.searchsorted(f, 1e3)]))
    return margin, low


@pytest.mark.parametrize("gain2, value", [("1m", 1e-3), ("4m", 4e-3)])
def test_known_margin(tmp_path, gain2, value):
    # a fourfold gain moves the crossing up and takes about 20 degrees
    result, figures = run_case(tmp_path, gain2)
    assert result.returncode == 0, result.stdout + result.stderr
    margin, low = closed_form(value)
    assert float(figures["failed"]) == 0
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures["loop_gain_db"]) == pytest.approx(low, abs=0.2)
    assert float(figures["tie_na"]) < 1e-3


@pytest.mark.parametrize("iwin, itail", [("2n", "0.5n"), ("0.5n", "2n")])
def test_known_tie_current_in_both_orders(tmp_path, iwin, itail):
    result, figures = run_case(tmp_path, "1m", iwin, itail)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["tie_na"]) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("probe, name, other", [(1, "follower", "buffer"), (2, "buffer", "follower")])
def test_known_margin_at_the_follower_and_buffer_probes(tmp_path, probe, name, other):
    # The probe sources have the driven node on plus; a sign slip in the
    # probe current turns the margin into nonsense or a refusal.
    result, figures = run_sub(tmp_path, probe)
    assert result.returncode == 0, result.stdout + result.stderr
    margin, _ = closed_form()
    assert float(figures["failed"]) == 0
    assert float(figures[f"{name}_pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(figures[f"{name}_count"]) == 1
    assert float(figures[f"{other}_count"]) == 0
    assert float(figures[f"{other}_pm_deg"]) == 999


def test_positive_follower_loop_is_refused(tmp_path):
    result, figures = run_sub(tmp_path, 1, gainrf="-1m")
    assert float(figures["failed"]) == 1
    assert float(figures["follower_count"]) == 0


def test_positive_loop_is_refused(tmp_path):
    result, figures = run_case(tmp_path, "-1m")
    assert float(figures["failed"]) == 1
    assert float(figures["pm_deg"]) == 999


def test_swapped_probe_current_is_caught(tmp_path):
    # The same block with the probe current's sign slipped must not give
    # the closed-form margin: the case would miss such a slip otherwise.
    block = probe_block().replace("let probed = i(vprobe)", "let probed = -i(vprobe)")
    assert block != probe_block()
    result, figures = spice_case.run_case(tmp_path, CASE, block,
                                          {"gain2": "1m", "iwin": "0", "itail": "0"})
    margin, _ = closed_form()
    refused = result.returncode != 0 or float(figures.get("failed", 0)) > 0
    assert refused or abs(float(figures["pm_deg"]) - margin) > 1


def tie_verdict():
    return spice_case.lift_block(LOOP, "* A window or hold-over timer driven at DC would push current into", "end")


@pytest.mark.parametrize("iwin, stops", [("2n", True), ("0.2n", False)])
def test_tie_over_1_na_stops_the_run(tmp_path, iwin, stops):
    result, figures = spice_case.run_case(tmp_path, CASE, probe_block() + "\n" + tie_verdict(),
                                          {"gain2": "1m", "iwin": iwin, "itail": "0"})
    assert ("a tie carries" in result.stdout) == stops
    assert (result.returncode != 0) == stops
