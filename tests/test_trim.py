# ----------------------------------------------------------------------
# test_trim.py  Trim bench arithmetic, parsing and failure paths
# ----------------------------------------------------------------------
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from espyn import spice  # noqa: E402
from trim import BenchError  # noqa: E402


def law_ua(code, scale=1.0):
    """Ideal trim law, 10 uA at code 16 when scale is 1."""
    return scale * 10.0 * (54 + code) / 70


# ----------------------------------------------------------------------
# Steps and errors
# ----------------------------------------------------------------------
def test_step_of_ideal_law_is_one_in_54():
    table = {code: law_ua(code) for code in range(32)}
    assert trim.largest_step_pct(table) == pytest.approx(100 / 54)


def test_largest_step_found_first_or_last():
    assert trim.largest_step_pct({0: 10.0, 1: 10.2, 2: 10.3}) == pytest.approx(2.0)
    assert trim.largest_step_pct({0: 10.0, 1: 10.1, 2: 10.302}) == pytest.approx(2.0)


def test_step_down_counts_by_magnitude():
    assert trim.largest_step_pct({0: 10.0, 1: 9.7, 2: 9.8}) == pytest.approx(3.0)


def test_steps_need_adjacent_codes_and_live_currents():
    with pytest.raises(BenchError):
        trim.largest_step_pct({0: 10.0, 2: 10.2})
    with pytest.raises(BenchError):
        trim.largest_step_pct({0: 0.0, 1: 10.0})
    with pytest.raises(BenchError):
        trim.largest_step_pct({0: 10.0})


def test_range_error_known_answer_both_orders():
    high_first = {(0, 1): 0.306e-3, (15, 7): 2.1e-3 * 0.97}
    low_first = {(15, 7): 2.1e-3 * 1.02, (0, 1): 0.3e-3 * 0.97}
    assert trim.worst_error_pct(high_first, 0.3e-3) == pytest.approx(3.0)
    assert trim.worst_error_pct(low_first, 0.3e-3) == pytest.approx(3.0)


def test_range_error_catches_factor_of_two():
    assert trim.worst_error_pct({(0, 2): 0.3e-3}, 0.3e-3) == pytest.approx(50.0)
    assert trim.worst_error_pct({(0, 1): 0.6e-3}, 0.3e-3) == pytest.approx(100.0)


def test_range_error_rejects_code_zero_and_empty():
    with pytest.raises(BenchError):
        trim.worst_error_pct({(0, 0): 1e-6}, 0.3e-3)
    with pytest.raises(BenchError):
        trim.worst_error_pct({}, 0.3e-3)


# ----------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------
def pad_log(codes=range(32)):
    lines = ["Note: Starting dynamic gmin stepping"]
    lines += [f"pad_point {code} {law_ua(code) * 1e-6:.6E} {law_ua(code) * 1e-6:.6E}"
              for code in codes]
    return "\n".join(lines) + "\n"


def test_read_points_known_table():
    points = spice.read_points(pad_log(), "pad_point", [(code,) for code in range(32)], 2)
    assert points[(16,)][0] == pytest.approx(10e-6, rel=1e-6)
    assert points[(0,)][1] == pytest.approx(law_ua(0) * 1e-6, rel=1e-6)


def test_read_points_missing_line_fails():
    with pytest.raises(BenchError, match="missing"):
        spice.read_points(pad_log(range(31)), "pad_point", [(code,) for code in range(32)], 2)


def test_read_points_empty_log_fails():
    with pytest.raises(BenchError):
        spice.read_points("", "pad_point", [(code,) for code in range(32)], 2)


@pytest.mark.parametrize("bad", [
    "pad_point 5 1.0E-0x5 1.0E-05",
    "pad_point 5 nan 1.0E-05",
    "pad_point 5 1.0E-05",
    "pad_point five 1.0E-05 1.0E-05",
    "pad_point 40 1.0E-05 1.0E-05",
])
def test_read_points_garbled_line_fails(bad):
    with pytest.raises(BenchError):
        spice.read_points(pad_log() + bad + "\n", "pad_point", [(code,) for code in range(32)], 2)


def test_read_points_duplicate_fails():
    with pytest.raises(BenchError, match="twice"):
        spice.read_points(pad_log() + "pad_point 3 1e-5 1e-5\n", "pad_point",
                         [(code,) for code in range(32)], 2)


@pytest.mark.parametrize("text", [
    "Note: Transient op started\n",
    "Error: no such vector i(vtester)\n",
    "doAnalyses: TRAN:  Timestep too small\n",
    "Warning: singular matrix:  check node xb.x\n",
])
def test_check_log_flags_failures(text):
    with pytest.raises(BenchError):
        spice.check_log("Circuit: trim\n" + text)


def test_check_log_passes_gmin_stepping():
    spice.check_log("Warning: Dynamic gmin stepping failed\n"
                   "Note: True gmin stepping completed\n" + pad_log())


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------
HEADER = "* tt\n.include /models.spice\n.temp -40\n.param vdd=1.62\n"


def test_header_moved_to_trim_conditions():
    text = trim.retarget_header(HEADER, 1.8, 27)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.62" not in text
    assert ".include /models.spice" in text


@pytest.mark.parametrize("header", [
    "* tt\n.param vdd=1.62\n",
    "* tt\n.temp 27\n",
    "* tt\n.temp 27\n.param vdd=1.62\n.param vdd=1.98\n",
])
def test_header_without_one_of_each_fails(header):
    with pytest.raises(BenchError):
        trim.retarget_header(header, 1.8, 27)


# ----------------------------------------------------------------------
# Whole script against a stand-in ngspice
# ----------------------------------------------------------------------
FAKE_NGSPICE = '''#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
mode = "{mode}"
if mode == "garbled":
    print("pad_point 0 1.2.3E-06 x")
    sys.exit(0)
if mode == "crash":
    print("Error: circuit not parsed")
    sys.exit(1)
law = lambda code, scale: scale * 1e-5 * (54 + code) / 70
if "pad_point" in deck:
    temp = 85 if mode == "hot" else 27
    for code in re.search(r"foreach code ([0-9 ]+)", deck).group(1).split():
        code = int(code)
        print(f"pad_point {{code}} {{law(code, 0.95):.6E}} {{temp}} 1.8")
elif "dc vtrimcode" not in deck:
    trimmed = int(re.search(r"alter vtrimcode dc = (\\d+)", deck).group(1))
    print(f"code_point {{trimmed}} {{law(trimmed, 0.96):.6E}}")
else:
    trimmed = int(re.search(r"let trimmed = (\\d+)", deck).group(1))
    for code in range(32):
        print(f"code_point {{code}} {{law(code, 0.96):.6E}}")
    ratio = law(trimmed, 0.96) / 1e-5
    for width in (0, 15):
        for current in range(1, 8):
            print(f"lna_point {{width}} {{current}} {{0.3e-3 * current * ratio:.6E}}")
'''


def run_script(tmp_path, mode, arguments=()):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(mode=mode))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = dict(os.environ)
    env.update(PATH=f"{bin_dir}{os.pathsep}{env['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD="1.62", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py"), *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_script_end_to_end_known_answer(tmp_path):
    result = run_script(tmp_path, "good")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # the pad table is 5% low, so code 20 is picked; the run reads 4% low
    assert values["iref_trimmed_ua"] == pytest.approx(9.6 * 74 / 70, rel=1e-5)
    assert values["iref_untrimmed_ua"] == pytest.approx(9.6, rel=1e-5)
    assert values["trim_step_pct"] == pytest.approx(100 / 54, rel=1e-4)
    assert values["range_error_pct"] == pytest.approx(100 * abs(0.96 * 74 / 70 - 1), rel=1e-4)
    header = (tmp_path / "run" / "trim_header.spice").read_text()
    assert ".temp 27\n" in header and ".param vdd=1.8\n" in header


def test_trimmed_only_gives_the_trimmed_reference_alone(tmp_path):
    result = run_script(tmp_path, "good", ["--trimmed-only"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"iref_trimmed_ua": pytest.approx(9.6 * 74 / 70, rel=1e-5)}
    assert not list((tmp_path / "run").glob("trim_measure*"))


def test_unknown_argument_fails(tmp_path):
    result = run_script(tmp_path, "good", ["--all-codes"])
    assert result.returncode != 0
    assert "--all-codes" in result.stderr
    assert " = " not in result.stdout


def test_script_reads_only_the_codes_asked(tmp_path):
    result = run_script(tmp_path, "good")
    assert result.returncode == 0, result.stderr
    # the reset code reads 9.5 uA, the law asks for code 20, which confirms
    assert "code 20 picked from 2 pad readings" in result.stdout
    decks = sorted(path.name for path in (tmp_path / "run").glob("trim_search_*.sp"))
    assert decks == ["trim_search_16.sp", "trim_search_20.sp"]
    log = (tmp_path / "run" / "tester_log.csv").read_text().splitlines()
    assert log[0] == "code,pad_ua,temp_c,vdd_v"
    assert [line.split(",")[0] for line in log[1:]] == ["16", "20"]
    assert float(log[1].split(",")[1]) == pytest.approx(9.5, rel=1e-5)


@pytest.mark.parametrize("mode", ["garbled", "crash", "hot"])
def test_script_fails_on_bad_ngspice(tmp_path, mode):
    result = run_script(tmp_path, mode)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_refuses_log_at_wrong_temperature(tmp_path):
    result = run_script(tmp_path, "hot")
    assert "temperature" in result.stderr


def test_script_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
