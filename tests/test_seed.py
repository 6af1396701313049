# ----------------------------------------------------------------------
# test_seed.py  Seeded copy of a run deck
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from espyn.seed import SeedError, main, nodesets, seeded_deck  # noqa: E402

DECK = """* lna at tt
.include /kit/models.spice
.include cells.spice
.options klu
VDD vdd 0 {vdd}
.control
op
.endc
.end
"""

IC = """* Intermediate Transient Solution
* Circuit: * lna at tt
.ic v(vdd) = 1.8
.ic v(xbench.vg) = 0.698772
.ic v(xbench.xota.pd) = 6.22037e-07
"""


def test_circuit_kept_and_control_dropped():
    text = seeded_deck(DECK, IC)
    assert text.startswith("* lna at tt\n.include /kit/models.spice\n")
    assert ".options klu\nVDD vdd 0 {vdd}\n" in text
    assert ".control" not in text and "op\n" not in text
    assert text.endswith(".nodeset v(xbench.xota.pd) = 6.22037e-07\n.end\n")


def test_every_voltage_becomes_a_nodeset_with_its_value():
    assert nodesets(IC) == [
        ".nodeset v(vdd) = 1.8",
        ".nodeset v(xbench.vg) = 0.698772",
        ".nodeset v(xbench.xota.pd) = 6.22037e-07",
    ]


def test_negative_voltage_keeps_its_sign():
    assert nodesets(".ic v(a) = -0.25\n") == [".nodeset v(a) = -0.25"]


def test_deck_without_control_fails():
    with pytest.raises(SeedError, match="no .control"):
        seeded_deck(DECK.replace(".control", "*control"), IC)


def test_deck_ending_before_control_fails():
    with pytest.raises(SeedError, match="ends before"):
        seeded_deck(DECK.replace(".options klu", ".end"), IC)


@pytest.mark.parametrize("ic, message", [
    ("", "no node voltages"),
    ("* only a comment\n", "no node voltages"),
    (".ic v(a) = 1.8\n.ic i(vdd) = 2\n", "line 2 is not a node voltage"),
    (".ic v(a) = one\n", "line 1 has no number"),
    (".ic v(a) = nan\n", "line 1 is not finite"),
    (".ic v(a)\n", "line 1 is not a node voltage"),
])
def test_garbled_voltages_fail(ic, message):
    with pytest.raises(SeedError, match=message):
        nodesets(ic)


def test_command_writes_the_copy(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "seed.ic").write_text(IC)
    assert main([str(tmp_path / "run.sp"), str(tmp_path / "seed.ic"),
                 str(tmp_path / "seeded.sp")]) == 0
    assert (tmp_path / "seeded.sp").read_text() == seeded_deck(DECK, IC)


def test_command_with_missing_file_fails_and_writes_nothing(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert main([str(tmp_path / "run.sp"), str(tmp_path / "absent.ic"),
                 str(tmp_path / "seeded.sp")]) == 1
    assert not (tmp_path / "seeded.sp").exists()


def test_command_with_wrong_arguments_fails():
    assert main(["run.sp"]) == 2
