# ----------------------------------------------------------------------
# test_tables.py  Worst, typical and best figures of the results table
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tables  # noqa: E402


@pytest.mark.parametrize("vals", [[("tt", 1.0), ("slow", 2.5)], [("slow", 2.5), ("tt", 1.0)]])
def test_upper_limit_worst_is_largest_in_both_orders(vals):
    worst, typical, best = tables.summary({"max": 3}, vals)
    assert worst == "2.5 (slow)"
    assert typical == "1"
    assert best == "1"


@pytest.mark.parametrize("vals", [[("tt", 79.0), ("slow_hot", 74.2)], [("slow_hot", 74.2), ("tt", 79.0)]])
def test_lower_limit_worst_is_smallest_in_both_orders(vals):
    worst, _, best = tables.summary({"min": 55}, vals)
    assert worst == "74.2 (slow_hot)"
    assert best == "79"


def test_window_worst_is_farthest_from_centre():
    worst, _, best = tables.summary({"min": 9.8, "max": 10.2}, [("tt", 10.01), ("fast", 9.906), ("slow", 10.05)])
    assert worst == "9.906 (fast)"
    assert best == "10.01"


def test_printed_row_gives_its_span():
    worst, typical, best = tables.summary({}, [("tt", 7.4), ("slow_hot", 10.5)])
    assert worst == "7.4 to 10.5"
    assert typical == "7.4"
    assert best == "-"


@pytest.mark.parametrize("order", [1, -1])
def test_each_corner_stands_for_its_worst_sample(order):
    vals = [("tt", 0.002), ("tt", 0.019), ("slow", 0.024), ("slow", 0.001), ("fast", 0.016)][::order]
    worst, typical, best = tables.summary({"max": 0.25}, vals)
    assert worst == "0.024 (slow)"
    assert typical == "0.019"
    assert best == "0.016"


def test_sigma_row_reads_its_corner_before_the_comma(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value\nmismatch_w0_c1,"tt, sigma of 20 samples",31.3\n')
    assert tables.read_values(path) == {"mismatch_w0_c1": [("tt", 31.3)]}


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nlna_bias,tt,n/a\n")
    with pytest.raises(SystemExit):
        tables.read_values(path)


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\nlna_bias,1.3\n")
    with pytest.raises(SystemExit):
        tables.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_corner_table_takes_each_corners_worst(order):
    cases = [(c, v) for c in tables.CORNERS for v in (1.0, 2.0)][::order]
    rst = tables.corner_table({"settle_us": cases, "step_dip": cases},
                              [("Settling", "settle_us", max), ("Dip", "step_dip", min)])
    lines = [l.strip() for l in rst.splitlines()]
    i = lines.index("* - slow_hot")
    assert lines[i + 1:i + 3] == ["- 2", "- 1"]


def test_corner_table_fails_on_a_missing_corner():
    with pytest.raises(SystemExit):
        tables.corner_table({"settle_us": [("tt", 1.0)]}, [("Settling", "settle_us", max)])
