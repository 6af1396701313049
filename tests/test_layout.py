# ----------------------------------------------------------------------
# test_layout.py  Trim array plan and the trim bench's cell includes
# ----------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from trim import BenchError  # noqa: E402


def load_layout():
    spec = importlib.util.spec_from_file_location("espyn_ref_layout", ROOT / "layout" / "espyn_ref.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout():
    return load_layout()


# ----------------------------------------------------------------------
# Common-centroid plan
# ----------------------------------------------------------------------
def test_plan_holds_every_group(layout):
    plan = layout.centroid_plan()
    counts = {}
    for net in plan.values():
        counts[net] = counts.get(net, 0) + 1
    for net, units in layout.TRIM_GROUPS:
        assert counts[net] == units
    assert counts["VSS"] == layout.TRIM_ROWS * layout.TRIM_COLUMNS - 113


def test_every_group_centred(layout):
    plan = layout.centroid_plan()
    centre = ((layout.TRIM_ROWS - 1) / 2, (layout.TRIM_COLUMNS - 1) / 2)
    for net, _ in layout.TRIM_GROUPS:
        cells = [cell for cell, name in plan.items() if name == net]
        row = sum(r for r, _ in cells) / len(cells)
        column = sum(c for _, c in cells) / len(cells)
        assert row == pytest.approx(centre[0], abs=1e-9)
        assert column == pytest.approx(centre[1], abs=1e-9)


def test_bit0_sits_in_the_centre(layout):
    plan = layout.centroid_plan()
    centre = ((layout.TRIM_ROWS - 1) // 2, (layout.TRIM_COLUMNS - 1) // 2)
    assert plan[centre] == "bit0_drain"


def test_large_groups_spread_over_the_array(layout):
    # the deficit order must not pile a group into the middle rings
    plan = layout.centroid_plan()
    for net in ("dac_drain", "fixed_drain", "bit4_drain"):
        rows = {r for (r, _), name in plan.items() if name == net}
        assert rows == set(range(layout.TRIM_ROWS))


# ----------------------------------------------------------------------
# Cells that the trim bench includes itself
# ----------------------------------------------------------------------
def test_reference_alone_gets_the_other_four(tmp_path):
    for cell in trim.OTHER_CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
    lines = trim.cell_includes(".subckt espyn_ref VDD VSS\n.ends\n", tmp_path).splitlines()
    assert lines == [f".include {tmp_path / cell}.spice" for cell in trim.OTHER_CELLS]


def test_full_netlist_gets_nothing(tmp_path):
    text = "".join(f".SUBCKT {cell} A\n.ends\n" for cell in ("espyn_ref",) + trim.OTHER_CELLS)
    assert trim.cell_includes(text, tmp_path) == ""


def test_partial_netlist_gets_the_missing_ones(tmp_path):
    for cell in trim.OTHER_CELLS:
        (tmp_path / f"{cell}.spice").write_text("")
    text = ".subckt espyn_ref A\n.ends\n  .subckt espyn_ota A\n.ends\n"
    lines = trim.cell_includes(text, tmp_path).splitlines()
    assert len(lines) == len(trim.OTHER_CELLS) - 1
    assert not any("espyn_ota" in line for line in lines)


def test_reference_never_comes_from_ip(tmp_path):
    for cell in trim.OTHER_CELLS + ("espyn_ref",):
        (tmp_path / f"{cell}.spice").write_text("")
    assert "espyn_ref" not in trim.cell_includes("* no cells\n", tmp_path)


def test_commented_cell_does_not_count(tmp_path):
    for cell in trim.OTHER_CELLS:
        (tmp_path / f"{cell}.spice").write_text("")
    lines = trim.cell_includes("* .subckt espyn_ota A\n", tmp_path).splitlines()
    assert any("espyn_ota" in line for line in lines)


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        trim.cell_includes(".subckt espyn_ref A\n.ends\n", tmp_path)
