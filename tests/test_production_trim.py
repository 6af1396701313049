# ----------------------------------------------------------------------
# test_production_trim.py  Trim procedure, tester logs and command line
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from espyn.trim import (  # noqa: E402
    Reading, TrimError, next_code, next_from_log, pick_code, pick_from_log, read_log,
    run_procedure,
)


def law_ua(code, scale=1.0):
    """Ideal pad current, 10 uA at code 16 when scale is 1."""
    return scale * 10.0 * (54 + code) / 70


def readings(table, temp_c=27.0, vdd_v=1.80):
    return [Reading(code, value, temp_c, vdd_v) for code, value in table.items()]


def log(name):
    return read_log(CASES / name)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_five_percent_low_log_picks_code_20():
    # 0.95 x 10 x (54 + c) / 70 = 10 at c = 19.7
    assert pick_code(log("trim_five_low.csv")) == 20


def test_five_percent_low_procedure_picks_code_20():
    asked = []

    def read_pad(code):
        asked.append(code)
        return law_ua(code, 0.95)

    code, taken = run_procedure(read_pad)
    assert code == 20
    assert asked == [16, 20]
    assert [reading.code for reading in taken] == asked
    assert taken[0].pad_ua == pytest.approx(9.5)


@pytest.mark.parametrize("scale, expected", [
    (1.0, 16),
    (0.95, 20),
    (1.20, 4),
    (0.50, None),
    (2.0, None),
])
def test_procedure_over_core_spread(scale, expected):
    # 1.20 x 10 x (54 + c) / 70 = 10 at c = 4.3; halving or doubling is out of range
    read_pad = lambda code: law_ua(code, scale)
    if expected is None:
        with pytest.raises(TrimError, match="out of trim range"):
            run_procedure(read_pad)
    else:
        assert run_procedure(read_pad)[0] == expected


def test_sequence_of_codes_asked():
    assert next_code([]) == 16
    assert next_code(readings({16: 9.5})) == 20
    assert next_code(readings({16: 9.5, 20: 10.043})) is None
    assert next_code(readings({16: 9.5, 20: 9.88})) == 21
    assert next_code(readings({16: 9.5, 20: 10.12})) == 19
    assert next_code(readings({16: 9.5, 20: 9.88, 21: 10.02})) is None


def test_reset_reading_alone_asks_for_the_law_code():
    # 1.20 x 10 x (54 + c) / 70 = 10 at c = 4.3
    assert next_code(readings({16: 12.0})) == 4
    with pytest.raises(TrimError, match="^log incomplete: code 4 not read$"):
        pick_code(readings({16: 12.0}))
    with pytest.raises(TrimError, match="^log incomplete: code 20 not read$"):
        pick_code(readings({16: 9.5}))


def test_columns_in_any_order():
    assert pick_code(log("trim_five_low_columns.csv")) == 20
    first = log("trim_five_low_columns.csv")[0]
    assert (first.code, first.pad_ua, first.temp_c, first.vdd_v) == (20, 10.043, 26.9, 1.799)


def test_full_sweep_is_refused():
    # the procedure asks for 16 and 20 alone, 20 reading within half a step
    table = {code: law_ua(code, 0.95) for code in range(32)}
    fault = "^codes 0..15, 17..19, 21..31 not asked for by the procedure$"
    for order in (table, dict(reversed(table.items()))):
        with pytest.raises(TrimError, match=fault):
            pick_code(readings(order))
        with pytest.raises(TrimError, match=fault):
            next_code(readings(order))
    with pytest.raises(TrimError, match="codes 0..15, 17..19, 21..31 not asked for"):
        pick_from_log(CASES / "trim_full_sweep.csv")


# ----------------------------------------------------------------------
# Confirmation
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, expected", [
    ("trim_confirm_up.csv", 21),
    ("trim_confirm_up_reversed.csv", 21),
    ("trim_confirm_down.csv", 19),
    ("trim_confirm_down_reversed.csv", 19),
])
def test_confirmation_moves_pick_one_code(name, expected):
    assert pick_code(log(name)) == expected


def test_confirmation_through_procedure():
    table = {16: 9.5, 20: 9.88, 21: 10.02}
    code, taken = run_procedure(lambda code: table[code])
    assert code == 21
    assert [reading.code for reading in taken] == [16, 20, 21]


@pytest.mark.parametrize("table, expected", [
    ({16: 9.5, 20: 9.92, 21: 10.09}, 20),
    ({16: 9.5, 20: 10.08, 19: 9.91}, 20),
    ({16: 9.5, 20: 9.90, 21: 10.10}, 20),
    ({16: 9.5, 20: 10.10, 19: 9.90}, 19),
])
def test_nearer_reading_wins_and_ties_go_low(table, expected):
    assert pick_code(readings(table)) == expected
    assert pick_code(readings(dict(reversed(table.items())))) == expected


def test_pick_within_half_step_stands_without_neighbour():
    # step is 0.1357 uA here, so 10.06 and 9.94 are within half a step
    assert pick_code(readings({16: 9.5, 20: 10.06})) == 20
    assert pick_code(readings({16: 9.5, 20: 9.94})) == 20
    with pytest.raises(TrimError, match="^code 21 not asked for by the procedure$"):
        pick_code(readings({16: 9.5, 20: 10.06, 21: 10.07}))
    with pytest.raises(TrimError, match="^code 19 not asked for by the procedure$"):
        pick_code(readings({16: 9.5, 20: 9.94, 19: 9.95}))


@pytest.mark.parametrize("name, needed", [
    ("trim_reset_only.csv", 20),
    ("trim_neighbour_not_read.csv", 21),
    ("trim_neighbour_not_read_down.csv", 19),
    ("trim_header_only.csv", 16),
])
def test_incomplete_log_is_refused_naming_the_code_needed(name, needed):
    path = CASES / name
    if name != "trim_header_only.csv":
        with pytest.raises(TrimError) as refused:
            pick_from_log(path)
        assert str(refused.value) == f"{path}: log incomplete: code {needed} not read"
    assert next_from_log(path) == (needed, None)


@pytest.mark.parametrize("name, fault", [
    ("trim_stray_code.csv", "code 25 not asked for by the procedure"),
    ("trim_stray_neighbour.csv", "code 21 not asked for by the procedure"),
    ("trim_pick_not_read.csv",
     "log incomplete: code 20 not read, and code 21 not asked for by the procedure"),
    ("trim_no_reset.csv",
     "log incomplete: code 16 not read, and code 20 not asked for by the procedure"),
    ("trim_full_sweep.csv", "codes 0..15, 17..19, 21..31 not asked for by the procedure"),
])
def test_reading_not_asked_for_is_refused(name, fault):
    path = CASES / name
    for step in (pick_from_log, next_from_log):
        with pytest.raises(TrimError) as refused:
            step(path)
        assert str(refused.value) == f"{path}: {fault}"


def test_neighbour_beyond_range_is_not_asked():
    # code 31 is picked and reads low, but there is no code 32
    reset_ua = 10.0 * 70 / 85
    assert next_code(readings({16: reset_ua, 31: 9.9})) is None
    assert pick_code(readings({16: reset_ua, 31: 9.9})) == 31


def test_confirmation_far_from_target_is_refused():
    with pytest.raises(TrimError, match="disagrees"):
        pick_code(log("trim_disagrees.csv"))
    with pytest.raises(TrimError, match="disagrees"):
        next_code(readings({16: 9.5, 20: 8.0}))


def test_three_step_limit_on_both_sides():
    # three steps are 0.407 uA when the reset code reads 9.5 uA
    assert next_code(readings({16: 9.5, 20: 9.62})) == 21
    assert next_code(readings({16: 9.5, 20: 10.38})) == 19
    for value in (9.57, 10.43):
        with pytest.raises(TrimError, match="disagrees"):
            next_code(readings({16: 9.5, 20: value}))


# ----------------------------------------------------------------------
# Refused logs and readings
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, word", [
    ("trim_empty.csv", "empty"),
    ("trim_header_only.csv", "no readings"),
    ("trim_missing_column.csv", "missing column pad_ua"),
    ("trim_text_in_number.csv", "not a number"),
    ("trim_duplicate_code.csv", "duplicate code 16"),
    ("trim_code_out_of_range.csv", "outside"),
    ("trim_code_fraction.csv", "not an integer"),
    ("trim_wrong_temperature.csv", "temperature"),
    ("trim_wrong_supply.csv", "supply"),
    ("trim_negative_current.csv", "not positive"),
    ("trim_nan_current.csv", "not finite"),
    ("trim_short_row.csv", "fields"),
    ("trim_missing_file.csv", "cannot read"),
])
def test_garbled_log_is_refused(name, word):
    with pytest.raises(TrimError, match=word):
        log(name)


@pytest.mark.parametrize("name, word", [
    ("trim_no_reset.csv", "code 16 not read"),
    ("trim_out_of_range.csv", "out of trim range"),
])
def test_log_without_a_pick_is_refused(name, word):
    with pytest.raises(TrimError, match=word):
        pick_code(log(name))


@pytest.mark.parametrize("temp_c, vdd_v, accepted", [
    (29.0, 1.80, True),
    (25.0, 1.80, True),
    (29.1, 1.80, False),
    (24.9, 1.80, False),
    (27.0, 1.81, True),
    (27.0, 1.79, True),
    (27.0, 1.811, False),
    (27.0, 1.789, False),
    (float("nan"), 1.80, False),
    (27.0, float("nan"), False),
])
def test_tester_tolerance(temp_c, vdd_v, accepted):
    taken = readings({16: 9.5}, temp_c, vdd_v)
    if accepted:
        assert next_code(taken) == 20
    else:
        with pytest.raises(TrimError):
            next_code(taken)


@pytest.mark.parametrize("table, word", [
    ({16: 0.0}, "not positive"),
    ({16: float("inf")}, "not finite"),
    ({16: 9.5, -1: 9.0}, "outside"),
    ({16: 9.5, 20.5: 10.0}, "not an integer"),
])
def test_bad_reading_is_refused(table, word):
    with pytest.raises(TrimError, match=word):
        next_code(readings(table))
    with pytest.raises(TrimError, match=word):
        pick_code(readings(table))


def test_duplicate_reading_is_refused():
    taken = readings({16: 9.5}) + readings({16: 9.6})
    with pytest.raises(TrimError, match="duplicate"):
        pick_code(taken)


def test_procedure_refuses_dead_pad_and_wrong_conditions():
    with pytest.raises(TrimError, match="not positive"):
        run_procedure(lambda code: -law_ua(code))
    with pytest.raises(TrimError, match="supply"):
        run_procedure(lambda code: law_ua(code), vdd_v=1.62)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "espyn.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_on_good_log():
    result = command(str(CASES / "trim_confirm_down.csv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code 19\n"
    assert result.stderr == ""


@pytest.mark.parametrize("name, word", [
    ("trim_duplicate_code.csv", "duplicate"),
    ("trim_out_of_range.csv", "out of trim range"),
])
def test_command_line_on_refused_log(name, word):
    result = command(str(CASES / name))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ") and word in result.stderr


def test_command_line_needs_one_log():
    assert command().returncode != 0
    assert command(str(CASES / "trim_five_low.csv"), str(CASES / "trim_five_low.csv")) \
        .returncode != 0


def test_help_gives_usage_and_log_format():
    result = command("--help")
    assert result.returncode == 0
    assert result.stdout.startswith("usage: python3 -m espyn.trim")
    for text in ("--next", "LOG", "code", "0..31", "pad_ua", "microamperes", "temp_c",
                 "degrees C", "27 +/- 2 C", "vdd_v", "volts", "1.80 +/- 0.010 V",
                 "any order"):
        assert text in result.stdout, text


@pytest.mark.parametrize("name, needed", [
    ("trim_reset_only.csv", 20),
    ("trim_neighbour_not_read.csv", 21),
    ("trim_neighbour_not_read_down.csv", 19),
])
def test_command_line_refuses_incomplete_log(name, needed):
    path = CASES / name
    result = command(str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"trim: {path}: log incomplete: code {needed} not read\n"


@pytest.mark.parametrize("name, codes", [
    ("trim_full_sweep.csv", "codes 0..15, 17..19, 21..31"),
    ("trim_stray_code.csv", "code 25"),
])
def test_command_line_refuses_readings_not_asked_for(name, codes):
    path = CASES / name
    result = command(str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"trim: {path}: {codes} not asked for by the procedure\n"


@pytest.mark.parametrize("name, answer", [
    ("trim_header_only.csv", "next 16"),
    ("trim_reset_only.csv", "next 20"),
    ("trim_neighbour_not_read.csv", "next 21"),
    ("trim_neighbour_not_read_down.csv", "next 19"),
    ("trim_five_low.csv", "done, code 20"),
    ("trim_confirm_up.csv", "done, code 21"),
    ("trim_confirm_down_reversed.csv", "done, code 19"),
])
def test_next_code_command(name, answer):
    result = command("--next", str(CASES / name))
    assert result.returncode == 0, result.stderr
    assert result.stdout == answer + "\n"
    assert result.stderr == ""


@pytest.mark.parametrize("name, word", [
    ("trim_empty.csv", "empty"),
    ("trim_text_in_number.csv", "not a number"),
    ("trim_duplicate_code.csv", "duplicate"),
    ("trim_missing_file.csv", "cannot read"),
    ("trim_disagrees.csv", "disagrees"),
    ("trim_stray_code.csv", "code 25 not asked for"),
])
def test_next_code_command_refuses_bad_log(name, word):
    result = command("--next", str(CASES / name))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ") and word in result.stderr


def test_log_in_amperes_gets_a_units_hint():
    path = CASES / "trim_amperes.csv"
    for arguments in ((str(path),), ("--next", str(path))):
        result = command(*arguments)
        assert result.returncode == 1
        assert result.stdout == ""
        assert result.stderr.startswith(f"trim: {path}: out of trim range")
        assert "pad_ua is in microamperes, and these readings look like amperes" in result.stderr

    # a log in microamperes out of range gets no hint
    result = command(str(CASES / "trim_out_of_range.csv"))
    assert result.returncode == 1 and "amperes" not in result.stderr


INCOMPLETE_LOGS = ["trim_header_only.csv", "trim_reset_only.csv", "trim_neighbour_not_read.csv",
                   "trim_neighbour_not_read_down.csv"]

REFUSED_LOGS = [
    "trim_amperes.csv", "trim_code_fraction.csv", "trim_code_out_of_range.csv",
    "trim_disagrees.csv", "trim_duplicate_code.csv", "trim_empty.csv", "trim_full_sweep.csv",
    "trim_missing_column.csv", "trim_missing_file.csv", "trim_nan_current.csv",
    "trim_negative_current.csv", "trim_no_reset.csv", "trim_out_of_range.csv",
    "trim_pick_not_read.csv", "trim_short_row.csv", "trim_stray_code.csv",
    "trim_stray_neighbour.csv", "trim_text_in_number.csv", "trim_wrong_supply.csv",
    "trim_wrong_temperature.csv",
]


@pytest.mark.parametrize("name", INCOMPLETE_LOGS + REFUSED_LOGS)
def test_every_refusal_names_the_log(name):
    path = CASES / name
    modes = [()] if name in INCOMPLETE_LOGS else [(), ("--next",)]
    for mode in modes:
        result = command(*mode, str(path))
        assert result.returncode == 1, mode
        assert result.stdout == ""
        assert result.stderr.startswith("trim: ") and str(path) in result.stderr
