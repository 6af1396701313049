# ----------------------------------------------------------------------
# test_connections.py  Bench netlists against espyn_top
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from netlist import NetlistError, merge_meters, read_subckt

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "espyn_top.spice"
BENCH = ROOT / "benches" / "espyn_bench.spice"
CASES = Path(__file__).resolve().parent / "cases"


def test_bench_matches_top():
    top_ports, top = read_subckt(TOP, "espyn_top")
    bench_ports, bench = read_subckt(BENCH, "espyn_bench")
    assert bench_ports[: len(top_ports)] == top_ports
    assert bench_ports[len(top_ports):] == ["X", "SENSE"]
    assert merge_meters(bench, joins=[("X", "SENSE")]) == merge_meters(top)


def test_bench_has_its_meters_and_probe_points():
    _, bench = read_subckt(BENCH, "espyn_bench")
    meters = {name for name, cell, _ in bench if cell == "v:0"}
    assert meters == {"VIREF", "VIREP", "VIVLNA", "VRFSENSE", "VPADSENSE"}


def test_probe_points_sit_on_the_feedback_gates():
    _, bench = read_subckt(BENCH, "espyn_bench")
    nodes = {name: list(nodes) for name, _, nodes in bench}
    assert nodes["VRFSENSE"] == ["RF_BIAS", "RF_SENSE"]
    assert nodes["VPADSENSE"] == ["PAD", "PAD_SENSE"]
    assert nodes["XSETTLE"][4] == "RF_SENSE"
    assert nodes["XMUX"][5] == "PAD_SENSE"


def test_moved_wire_is_caught():
    _, top = read_subckt(TOP, "espyn_top")
    _, bench = read_subckt(CASES / "bench_swapped_vbp.spice", "espyn_bench")
    assert merge_meters(bench, joins=[("X", "SENSE")]) != merge_meters(top)


def test_dropped_meter_is_caught():
    _, top = read_subckt(TOP, "espyn_top")
    _, bench = read_subckt(CASES / "bench_open_meter.spice", "espyn_bench")
    assert merge_meters(bench, joins=[("X", "SENSE")]) != merge_meters(top)


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        read_subckt(TOP, "espyn_bench")


def test_unterminated_subckt_fails():
    with pytest.raises(NetlistError):
        read_subckt(CASES / "bench_no_ends.spice", "espyn_bench")


def benches_needing_meters():
    for deck in sorted((ROOT / "benches").glob("*.spice")):
        text = deck.read_text()
        if re.search(r"v\.x\w+\.vire[fp]", text, re.I):
            yield deck


@pytest.mark.parametrize("deck", list(benches_needing_meters()), ids=lambda d: d.name)
def test_metered_benches_use_the_bench_top(deck):
    text = deck.read_text()
    assert ".include benches/espyn_bench.spice" in text
    assert not re.search(r"^\s*x\w+\s.*\bespyn_(ref|dist|replica|ota|mux)\s*$", text, re.I | re.M)
