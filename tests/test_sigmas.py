# ----------------------------------------------------------------------
# test_sigmas.py  Arithmetic and output checks of the block sigmas
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from espyn import sigmas
from espyn.sigmas import (
    SigmaError, bit_weights, fit_law, gate_for_current, log_current_at, mismatch_header,
    ratio_sigma, relative_sigma, sigma_vt, unit_sigma,
)
from espyn.spice import SpiceError, read_points

CASES = Path(__file__).parent / "cases"


def law(core, offset, codes=sigmas.LAW_CODES):
    return {code: core * (offset + code) / 28 for code in codes}


# ----------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------
def test_law_from_two_readings():
    core, offset = fit_law({0: 4e-6 * 54 / 28, 31: 4e-6 * 85 / 28})
    assert core == pytest.approx(4e-6, rel=1e-9)
    assert offset == pytest.approx(54, rel=1e-9)


def test_law_from_all_codes_in_either_order():
    readings = law(3.7e-6, 52.5)
    backwards = dict(reversed(list(readings.items())))
    for table in (readings, backwards):
        core, offset = fit_law(table)
        assert core == pytest.approx(3.7e-6, rel=1e-9)
        assert offset == pytest.approx(52.5, rel=1e-9)


def test_law_needs_both_ends():
    with pytest.raises(SigmaError, match="code 31"):
        fit_law({0: 7.7e-6, 16: 10e-6})


def test_law_refuses_a_falling_current():
    with pytest.raises(SigmaError, match="falls"):
        fit_law({0: 10e-6, 31: 8e-6})


def test_law_refuses_a_bad_reading():
    with pytest.raises(SigmaError, match="code 31"):
        fit_law({0: 7.7e-6, 31: float("nan")})


# ----------------------------------------------------------------------
# Trim units
# ----------------------------------------------------------------------
def test_bit_three_percent_high():
    readings = law(4e-6, 54)
    unit = 4e-6 / 28
    readings[4] += 0.03 * 4 * unit
    weights = bit_weights(readings)
    assert weights[2] == pytest.approx(1.03, rel=1e-9)
    assert weights[0] == pytest.approx(1.0, rel=1e-9)
    assert weights[4] == pytest.approx(1.0, rel=1e-9)


def test_bit_three_percent_low_is_not_high():
    readings = law(4e-6, 54)
    readings[16] -= 0.03 * 16 * 4e-6 / 28
    assert bit_weights(readings)[4] == pytest.approx(0.97, rel=1e-9)


def test_unit_sigma_known_answer():
    # Bit k spread so that each gives a unit sigma of exactly 2% once the
    # 1/54 share of the fixed units is taken out.
    target = 0.02
    offsets = np.array([-2, -1, 0, 1, 2], dtype=float)
    offsets /= offsets.std(ddof=1)
    copies = [{} for _ in offsets]
    for bit in range(5):
        spread = target * math.sqrt(1 / 2**bit + 1 / 54)
        for copy, offset in zip(copies, offsets):
            copy[bit] = 1 + spread * offset
    sigma, bits = unit_sigma(copies)
    assert sigma == pytest.approx(target, rel=1e-9)
    assert bits[0] == pytest.approx(target * math.sqrt(1 + 1 / 54), rel=1e-9)
    assert bits[4] == pytest.approx(target * math.sqrt(1 / 16 + 1 / 54), rel=1e-9)
    assert unit_sigma(list(reversed(copies)))[0] == pytest.approx(target, rel=1e-9)


def test_unit_sigma_needs_five_copies():
    copies = [{bit: 1.0 + 0.01 * copy for bit in range(5)} for copy in range(4)]
    with pytest.raises(SigmaError, match="4 copies"):
        unit_sigma(copies)


def test_bit_weights_need_every_bit():
    readings = law(4e-6, 54)
    del readings[8]
    with pytest.raises(SigmaError, match="code 8"):
        bit_weights(readings)


# ----------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------
def test_ratio_sigma_known_answer():
    outputs = [9.9e-6, 10.0e-6, 10.1e-6, 10.0e-6, 10.0e-6]
    sigma, mean = ratio_sigma(outputs, [10e-6] * 5, "copy")
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.007071068, rel=1e-6)


def test_ratio_sigma_in_either_order():
    outputs = [6.1e-6, 5.9e-6, 6.0e-6, 6.2e-6, 5.8e-6, 6.05e-6]
    inputs = [10e-6, 10.1e-6, 9.9e-6, 10e-6, 10e-6, 10.2e-6]
    forward = ratio_sigma(outputs, inputs, "leg")
    backward = ratio_sigma(outputs[::-1], inputs[::-1], "leg")
    assert forward == pytest.approx(backward, rel=1e-12)


def test_ratio_sigma_scale_free():
    values = [1.0, 1.02, 0.98, 1.01, 0.99]
    small = relative_sigma(values, "x")[0]
    large = relative_sigma([3 * value for value in values], "x")[0]
    assert small == pytest.approx(large, rel=1e-12)
    assert small == pytest.approx(0.0158114, rel=1e-5)


def test_ratio_sigma_too_few_copies():
    with pytest.raises(SigmaError, match="4 copies"):
        ratio_sigma([1, 2, 3, 4], [1, 1, 1, 1], "pad copy")


def test_ratio_sigma_refuses_a_negative_mean():
    with pytest.raises(SigmaError, match="not positive"):
        relative_sigma([-1.0, -1.1, -0.9, -1.0, -1.0], "pad copy")


def test_ratio_sigma_refuses_nan():
    with pytest.raises(SigmaError, match="not finite"):
        ratio_sigma([1, 1, float("nan"), 1, 1], [1] * 5, "pad copy")


# ----------------------------------------------------------------------
# Threshold sigma
# ----------------------------------------------------------------------
GATE = np.arange(0.3, 1.0001, 0.005)


def exponential(shift=0.0, slope=20.0, current=6e-6, at=0.7):
    return current * np.exp(slope * (GATE - at - shift))


def test_gate_for_current_known_answer():
    assert gate_for_current(GATE, exponential(), 6e-6, "mean") == pytest.approx(0.7, abs=1e-9)
    assert gate_for_current(GATE, exponential(at=0.6123), 6e-6, "mean") == \
        pytest.approx(0.6123, abs=1e-9)


def test_gate_for_current_outside_sweep():
    with pytest.raises(SigmaError, match="outside"):
        gate_for_current(GATE, exponential(), 1.0, "mean")


def test_gate_for_current_refuses_a_falling_sweep():
    with pytest.raises(SigmaError, match="does not rise"):
        gate_for_current(GATE, exponential()[::-1], 6e-6, "mean")


def test_log_current_and_gm_over_id():
    log_current, gm_over_id = log_current_at(GATE, exponential(), 0.7, "finger")
    assert log_current == pytest.approx(math.log(6e-6), abs=1e-9)
    assert gm_over_id == pytest.approx(20.0, rel=1e-9)


def test_sigma_vt_known_answer():
    # Threshold offsets of +-10 mV at gm/ID = 20 give ln I offsets of -+0.2.
    shifts = [-0.01, 0.01, -0.01, 0.01, 0.0, 0.0]
    logs = []
    slopes = []
    for shift in shifts:
        log_current, slope = log_current_at(GATE, exponential(shift), 0.7, "finger")
        logs.append(log_current)
        slopes.append(slope)
    expected = np.std(shifts, ddof=1)
    sigma, gm_over_id = sigma_vt(logs, slopes, "finger")
    assert gm_over_id == pytest.approx(20.0, rel=1e-9)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma_vt(logs[::-1], slopes[::-1], "finger")[0] == pytest.approx(expected, rel=1e-9)


def test_sigma_vt_refuses_negative_gm():
    with pytest.raises(SigmaError, match="gm/ID"):
        sigma_vt([0.1, 0.2, 0.0, -0.1, 0.05], [20, 20, -20, 20, 20], "finger")


def test_sigma_vt_too_few_copies():
    with pytest.raises(SigmaError, match="3 copies"):
        sigma_vt([0.1, 0.2, 0.0], [20, 20, 20], "unit")


# ----------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------
HEADER = """* tt temp=85 vdd=1.62
.param MC_MM_SWITCH=0
.include models.spice
.option seed=1 
.temp 85
.param vdd=1.62
"""


def test_mismatch_header():
    text = mismatch_header(HEADER, 11, vdd=1.8, temp=27)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=11\n" in text
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert "MC_MM_SWITCH=0" not in text


def test_mismatch_header_keeps_the_corner():
    text = mismatch_header(HEADER, 3)
    assert ".temp 85\n" in text and ".param vdd=1.62\n" in text


def test_mismatch_header_without_switch():
    with pytest.raises(SigmaError, match="MC_MM_SWITCH"):
        mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 1)


def test_mismatch_header_refuses_a_bad_seed():
    with pytest.raises(SigmaError, match="seed"):
        mismatch_header(HEADER, 0)


# ----------------------------------------------------------------------
# Output lines
# ----------------------------------------------------------------------
def reference_keys(copies):
    return [(code, copy) for code in sigmas.LAW_CODES for copy in range(1, copies + 1)]


def test_output_read():
    log = (CASES / "sigma_ref_points.log").read_text()
    points = read_points(log, "ref_point", reference_keys(2), 1)
    assert points[(31, 2)] == [pytest.approx(1.23328e-5)]


def test_output_missing_copy_line():
    log = (CASES / "sigma_ref_points.log").read_text()
    log = "\n".join(line for line in log.splitlines() if line != "ref_point 16 2 1.01713E-05")
    with pytest.raises(SpiceError, match=r"missing, first \(16, 2\)"):
        read_points(log, "ref_point", reference_keys(2), 1)


def test_output_text_in_a_number():
    log = (CASES / "sigma_ref_points.log").read_text().replace("8.43812E-06", "8.438l2E-06")
    with pytest.raises(SpiceError, match="not a number"):
        read_points(log, "ref_point", reference_keys(2), 1)
