# ----------------------------------------------------------------------
# test_model.py  Model terms, readers and yield arithmetic
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from espyn import model, spice  # noqa: E402
from espyn.model import ModelError  # noqa: E402

SLOPE = 20.0        # 1/V, gm/ID of the exponential test device
SCALE = 1e-12       # A at VGS = 0


def exponential(vgs):
    return SCALE * np.exp(SLOPE * np.asarray(vgs))


def device(shift=0.0):
    vgs = np.linspace(0.3, 1.0, 141)
    return model.Curve(vgs, exponential(vgs - shift))


# ----------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------
def test_reset_code_gives_ten_microamps():
    assert model.reference_current(4e-6, 16) == pytest.approx(10e-6)


def test_law_with_known_offset_and_divider():
    # I_C = 2.8 uA, N0 = 50, D = 14: code 6 gives 2.8 x 56 / 14 = 11.2 uA
    assert model.reference_current(2.8e-6, 6, fixed=50, diode=14) == pytest.approx(11.2e-6)


def test_law_fit_returns_core_and_offset():
    at_zero = 4e-6 * 54 / 28
    at_full = 4e-6 * 85 / 28
    core, fixed = model.trim_law(at_zero, at_full)
    assert core == pytest.approx(4e-6)
    assert fixed == pytest.approx(54)


def test_law_fit_refuses_swapped_or_dead_readings():
    with pytest.raises(ModelError):
        model.trim_law(4e-6 * 85 / 28, 4e-6 * 54 / 28)
    with pytest.raises(ModelError):
        model.trim_law(0.0, 1e-5)
    with pytest.raises(ModelError):
        model.trim_law(float("nan"), 1e-5)


def test_unit_error_moves_only_its_bit():
    errors = [0, 0, 0, 0, 0, 0.03]
    assert model.reference_current(4e-6, 16, unit_errors=errors) == pytest.approx(
        4e-6 * (54 + 16 * 1.03) / 28)
    assert model.reference_current(4e-6, 15, unit_errors=errors) == pytest.approx(
        4e-6 * 69 / 28)
    assert model.reference_current(4e-6, 0, unit_errors=[-0.01, 0, 0, 0, 0, 0]) == pytest.approx(
        4e-6 * 54 * 0.99 / 28)


def test_law_refuses_bad_codes():
    for code in (-1, 32, 2.5):
        with pytest.raises(ModelError):
            model.reference_current(4e-6, code)
    with pytest.raises(ModelError):
        model.reference_current(4e-6, 3, unit_errors=[0, 0])


# ----------------------------------------------------------------------
# Distribution
# ----------------------------------------------------------------------
def test_mirror_with_known_ratio():
    assert model.leg_current(10e-6, 4.2) == pytest.approx(42e-6)
    assert model.leg_term(4.2, 7) == pytest.approx(0)
    assert model.leg_term(0.606, 1) == pytest.approx(0.01)
    assert model.leg_term(0.594, 1) == pytest.approx(-0.01)


def test_leg_refuses_code_zero_and_dead_ratio():
    with pytest.raises(ModelError):
        model.leg_term(0.6, 0)
    with pytest.raises(ModelError):
        model.leg_current(10e-6, -0.6)


# ----------------------------------------------------------------------
# Device curves
# ----------------------------------------------------------------------
def test_curve_inverts_and_gives_its_slope():
    curve = device()
    assert curve.current(0.6) == pytest.approx(float(exponential(0.6)), rel=1e-6)
    assert curve.gate_voltage(float(exponential(0.7))) == pytest.approx(0.7, abs=1e-6)
    assert curve.gm_over_id(float(exponential(0.65))) == pytest.approx(SLOPE, rel=1e-4)


def test_curve_refuses_garbled_sweeps():
    vgs = np.linspace(0.3, 1.0, 20)
    with pytest.raises(ModelError):
        model.Curve(vgs, exponential(vgs)[::-1])
    with pytest.raises(ModelError):
        model.Curve(vgs[:3], exponential(vgs[:3]))
    bad = exponential(vgs)
    bad[5] = float("nan")
    with pytest.raises(ModelError):
        model.Curve(vgs, bad)
    with pytest.raises(ModelError):
        device().gate_voltage(1.0)


def test_body_coefficient_of_known_shift():
    # lifted by 10 mV at the source, the gate needs 12 mV more, so VGS
    # needs 2 mV more: eta = 0.2
    grounded = device()
    lifted = device(shift=0.002)
    current = float(exponential(0.6))
    assert model.body_coefficient(grounded, lifted, 0.01, current) == pytest.approx(0.2, rel=1e-4)


def finger_pair(sensitivity=0.05):
    """Finger whose current falls by `sensitivity` per volt of drain."""
    near = device()
    vgs = np.linspace(0.3, 1.0, 141)
    far = model.Curve(vgs, exponential(vgs) * math.exp(-sensitivity * 0.1))
    return model.Finger(near, 1.55, far, 1.45)


def test_finger_drain_sensitivity_known_and_signed():
    finger = finger_pair(0.05)
    assert finger.drain_sensitivity(0.6) == pytest.approx(0.05, rel=1e-6)
    assert finger.current(0.6, 1.75) > finger.current(0.6, 1.55)
    assert finger.current(0.6, 1.75) == pytest.approx(
        float(exponential(0.6)) * math.exp(0.05 * 0.2), rel=1e-6)


def test_finger_refuses_swapped_drains():
    with pytest.raises(ModelError):
        model.Finger(device(), 1.45, device(), 1.55)


def test_drain_term_of_equal_devices_is_drain_only():
    # The unit is 50 fingers swept at a drain of 1.8 V, 0.25 V above the
    # finger's near sweep.
    finger = finger_pair(0.05)
    vgs = np.linspace(0.3, 1.0, 141)
    unit = model.Unit(model.Curve(vgs, 50 * exponential(vgs) * math.exp(0.05 * 0.25)),
                      finger, 1.8, 0.0)
    current = float(exponential(0.6))
    term = model.drain_term(finger, unit, current, 1.55, 1.8)
    assert term == pytest.approx(math.exp(0.05 * 0.25) - 1, rel=1e-4)

    # 50 mV below its sweep, with the replica at 1.45 V
    term = model.drain_term(finger, unit, current, 1.45, 1.75)
    assert term == pytest.approx(math.exp(0.05 * 0.30) - 1, rel=1e-4)


def test_lna_current_with_and_without_degeneration():
    finger = finger_pair(0.0)
    vgs = np.linspace(0.3, 1.0, 141)
    unit = model.Unit(model.Curve(vgs, 50 * exponential(vgs)), finger, 1.8, 0.0)
    plain = model.lna_current(unit, 0.6, 4, 0.0, 0.0, 1.8)
    assert plain == pytest.approx(4 * 50 * float(exponential(0.6)), rel=1e-6)

    # I = N I0 exp(g (VG - I R)), solved here by bisection
    resistance = 2.0
    low, high = 0.0, plain
    for _ in range(200):
        middle = (low + high) / 2
        if 4 * 50 * float(exponential(0.6 - middle * resistance)) > middle:
            low = middle
        else:
            high = middle
    assert model.lna_current(unit, 0.6, 4, resistance, 0.0, 1.8) == pytest.approx(low, rel=1e-6)
    # body effect adds to the drop
    assert model.lna_current(unit, 0.6, 4, resistance, 0.3, 1.8) < low


# ----------------------------------------------------------------------
# Loop and comparison
# ----------------------------------------------------------------------
def test_loop_interpolates_and_refuses_outside():
    loop = model.Loop(gate=np.array([0.9, 0.5, 0.7]), drain=np.array([1.49, 1.47, 1.48]),
                      leg=np.array([6.0e-6, 6.0e-6, 6.0e-6]), reference=np.full(3, 10e-6))
    drain, ratio = loop.at(0.6)
    assert drain == pytest.approx(1.475)
    assert ratio == pytest.approx(0.6)
    with pytest.raises(ModelError):
        loop.at(0.95)
    with pytest.raises(ModelError):
        model.Loop(gate=np.array([0.5, 0.5]), drain=np.ones(2), leg=np.ones(2),
                   reference=np.ones(2))


def test_worst_error_both_orders_and_signs():
    transistors = {(0, 1): 1.0, (15, 7): 2.0}
    high_first = {(0, 1): 1.02, (15, 7): 2.01}
    low_first = {(0, 1): 1.001, (15, 7): 1.96}
    assert model.worst_error_pct(high_first, transistors) == pytest.approx(2.0)
    assert model.worst_error_pct(low_first, transistors) == pytest.approx(2.0)
    assert model.worst_error_pct({(0, 1): 2.0, (15, 7): 2.0}, transistors) == pytest.approx(100)


def test_worst_error_refuses_missing_points():
    with pytest.raises(ModelError):
        model.worst_error_pct({(0, 1): 1.0}, {(0, 1): 1.0, (0, 7): 1.0})
    with pytest.raises(ModelError):
        model.worst_error_pct({}, {})
    with pytest.raises(ModelError):
        model.worst_error_pct({(0, 1): 1.0}, {(0, 1): 0.0})


def test_product_equals_its_terms():
    point = model.Point(width=0, current=2, reference=10e-6, leg_ratio=1.2, drain=1.5,
                        gate=0.7, finger_current=12e-6, lna=0.0, leg_term=0.01,
                        drain_term=-0.02, degeneration_term=0.005)
    assert point.programmed == pytest.approx(0.6e-3)
    assert model.product(point) == pytest.approx(0.6e-3 * 1.01 * 0.98 * 1.005)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
def test_rf_bias_noise_adds_its_terms_in_power():
    # 3 and 4 nV through a transfer of one, with no R_ISO noise: 5 nV
    total = model.rf_bias_noise([1.0], [3e-9], [4e-9], [0.0])
    assert total[0] == pytest.approx(5e-9)
    # a transfer of one half halves the loop's share only
    total = model.rf_bias_noise([0.5], [6e-9], [8e-9], [3e-9])
    assert total[0] == pytest.approx(math.sqrt(25e-18 + 9e-18))


def test_reference_noise_and_refusals():
    # 1 pA/rtHz through 100 uS is 10 nV/rtHz
    assert model.reference_noise([1e-12], 100e-6)[0] == pytest.approx(10e-9)
    with pytest.raises(ModelError):
        model.reference_noise([1e-12], 0.0)
    with pytest.raises(ModelError):
        model.rf_bias_noise([1.0, 1.0], [1e-9], [1e-9], [1e-9])


# ----------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------
TABLE = " v-sweep  leg  gate\n 0.3  6e-06  0.31\n 0.4  6e-06  0.41\n 0.5  6e-06  0.51\n"


def test_table_known_columns(tmp_path):
    path = tmp_path / "bias_1"
    path.write_text(TABLE)
    table = spice.read_table(path, ["leg", "gate"])
    assert list(table["gate"]) == [0.31, 0.41, 0.51]
    assert table["scale"][0] == 0.3


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  leg  gate\n 0.3  6e-06  0.31\n",
    TABLE.replace("0.41", "0.4l"),
    TABLE.replace(" 0.51", ""),
    TABLE.replace("gate", "other"),
    TABLE.replace("0.41", "nan"),
])
def test_table_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "bias_1"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, ["leg", "gate"])


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "bias_7", ["leg"])


def test_model_points_missing_or_garbled_fail():
    keys = [(width, 1) for width in range(16)]
    lines = [f"lna_point {width} 1 3.0e-4 1.0e-5 1.48 1.478 0.7" for width in range(16)]
    assert len(spice.read_points("\n".join(lines), "lna_point", keys, 5)) == 16
    with pytest.raises(spice.SpiceError):
        spice.read_points("\n".join(lines[:-1]), "lna_point", keys, 5)
    with pytest.raises(spice.SpiceError):
        spice.read_points("\n".join(lines + [lines[3]]), "lna_point", keys, 5)
    with pytest.raises(spice.SpiceError):
        spice.read_points("\n".join(lines[:-1] + ["lna_point 15 1 3.0e-4 1.0e-5 x 1.478 0.7"]),
                          "lna_point", keys, 5)
