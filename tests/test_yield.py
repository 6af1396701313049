# ----------------------------------------------------------------------
# test_yield.py  Yield bench arithmetic on model dies
# ----------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from espyn.spice import SpiceError  # noqa: E402

# the bench's file name is a Python keyword, so it is loaded by path
spec = importlib.util.spec_from_file_location("yield_bench", ROOT / "benches" / "yield.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# I_C that gives 10 uA at code 16 with N0 = 54, at every supply
LAWS = {supply: (4e-6, 54.0) for supply in (162, 180, 198)}
NO_ERRORS = np.zeros(6)


# ----------------------------------------------------------------------
# Reference dies
# ----------------------------------------------------------------------
def test_nominal_die_keeps_reset_code():
    code, ends = bench.trimmed_die(LAWS, 0.0, NO_ERRORS, 1.0)
    assert code == 16
    assert ends == [pytest.approx(10e-6), pytest.approx(10e-6)]


def test_core_five_percent_low_is_trimmed_back():
    # 0.95 x 10 x (54 + c) / 70 = 10 at c = 19.7
    code, ends = bench.trimmed_die(LAWS, -0.05, NO_ERRORS, 1.0)
    assert code == 20
    assert all(abs(value / 10e-6 - 1) < 0.01 for value in ends)


def test_copy_reading_low_trims_the_reference_high():
    # the pad reads 5% under the reference, so the trim lifts the
    # reference itself about 5% over 10 uA
    code, ends = bench.trimmed_die(LAWS, 0.0, NO_ERRORS, 0.95)
    assert code == 20
    assert ends[0] == pytest.approx(4e-6 * 74 / 28)


def test_supply_ends_come_from_their_own_laws():
    laws = dict(LAWS)
    laws[162] = (4e-6 * 0.99, 54.0)
    laws[198] = (4e-6 * 1.01, 54.0)
    _, ends = bench.trimmed_die(laws, 0.0, NO_ERRORS, 1.0)
    assert ends[0] == pytest.approx(9.9e-6)
    assert ends[1] == pytest.approx(10.1e-6)


def test_unit_draws_scale_with_group_size():
    generator = np.random.default_rng(1)
    draws = np.array([bench.draw_units(generator, 0.04) for _ in range(4000)])
    sigmas = draws.std(axis=0)
    expected = [0.04 / math.sqrt(size) for size in (54, 1, 2, 4, 8, 16)]
    assert sigmas == pytest.approx(expected, rel=0.06)


# ----------------------------------------------------------------------
# LNA dies
# ----------------------------------------------------------------------
def test_lna_error_systematic_only_both_orders():
    zero = np.zeros(16)
    legs = {1: 0.0, 7: 0.0}
    first = {(0, 1): (0.02, 15.0), (15, 7): (-0.01, 10.0)}
    second = {(15, 7): (-0.02, 10.0), (0, 1): (0.01, 15.0)}
    assert bench.lna_error(first, zero, zero, legs) == pytest.approx(0.02)
    assert bench.lna_error(second, zero, zero, legs) == pytest.approx(0.02)


def test_lna_error_from_one_finger_offset():
    # one finger 10 mV high at gm/ID 20: the loop lifts VG and the LNA
    # runs exp(0.2) high at WIDTH 0
    fingers = np.zeros(16)
    fingers[0] = 0.01
    nominal = {(0, 1): (0.0, 20.0)}
    error = bench.lna_error(nominal, fingers, np.zeros(16), {1: 0.0})
    assert error == pytest.approx(math.exp(0.2) - 1)
    units = np.zeros(16)
    units[0] = 0.01
    error = bench.lna_error(nominal, np.zeros(16), units, {1: 0.0})
    assert error == pytest.approx(1 - math.exp(-0.2))


def test_lna_error_averages_over_the_width():
    fingers = np.zeros(16)
    fingers[0] = 0.01
    nominal = {(15, 1): (0.0, 20.0)}
    expected = 16 / (15 + math.exp(-0.2)) - 1
    assert bench.lna_error(nominal, fingers, np.zeros(16), {1: 0.0}) == pytest.approx(expected)


def test_leg_error_adds():
    nominal = {(3, 7): (0.0, 10.0)}
    assert bench.lna_error(nominal, np.zeros(16), np.zeros(16), {7: -0.03}) == pytest.approx(0.03)


def test_yield_share_and_empty():
    assert bench.yield_pct([True, False, True, True]) == pytest.approx(75.0)
    with pytest.raises(SpiceError):
        bench.yield_pct([])
