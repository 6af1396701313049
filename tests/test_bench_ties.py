# ----------------------------------------------------------------------
# test_bench_ties.py  The operating-point ties name nodes that exist
# ----------------------------------------------------------------------
# ngspice makes a new node of any name it is given, so a tie whose node
# was renamed in a cell would hang from nothing and tie nothing. Each
# tie must name the bench top's instance and a node of the cell.
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted(p for p in (ROOT / "benches").glob("*.spice")
                 if re.search(r"^R(WIN|TL)TIE\s", p.read_text(), re.M))


def subckt_lines(path, name):
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"{name} not found in {path.name}"
    return m.group(0)


def nodes_of(body):
    """Every net on a device or instance line and on the .subckt line."""
    nets = set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" or words[0][0] in "XRCMD+":
            nets.update(w.upper() for w in words[1:] if "=" not in w)
    return nets


def bench_instance(deck):
    text = deck.read_text()
    m = re.search(r"^(X\w+)\s(?:.*\n\+)*.*\bespyn_bench\s*$", text, re.M)
    assert m, f"{deck.name} has no espyn_bench instance"
    return m.group(1).lower()


def test_some_benches_carry_ties():
    assert len(BENCHES) >= 10


@pytest.mark.parametrize("deck", BENCHES, ids=lambda p: p.name)
def test_ties_name_existing_nodes(deck):
    text = deck.read_text()
    inst = bench_instance(deck)
    bench_body = subckt_lines(ROOT / "benches" / "espyn_bench.spice", "espyn_bench")
    settle_nets = nodes_of(subckt_lines(ROOT / "ip" / "espyn_settle.spice", "espyn_settle"))
    assert re.search(r"^XSETTLE\s.*\bespyn_settle\s*$", bench_body, re.M)
    win = re.search(r"^RWINTIE\s+(\S+)\s", text, re.M)
    tail = re.search(r"^RTLTIE\s+(\S+)\s", text, re.M)
    assert win and tail, f"{deck.name} carries one tie without the other"
    assert win.group(1).lower() == f"{inst}.xsettle.winb"
    assert "WINB" in settle_nets
    assert tail.group(1).lower() == f"{inst}.xsettle.rtail"
    assert "RTAIL" in settle_nets


@pytest.mark.parametrize("name", ["loop.spice", "startup.spice"])
def test_benches_with_the_window_free_lift_both_ties(name):
    text = (ROOT / "benches" / name).read_text().lower()
    assert "alter rwintie = 1e12" in text
    assert "alter rtltie = 1e12" in text


# Every deck that ties WIN or the hold-over timer, or that runs the trim
# circuit (which ties both), reads the current in its ties and stops
# when it exceeds 1 nA.
TIE_READERS = sorted({p for p in BENCHES if p.name != "trim_circuit.spice"} |
                     {p for p in (ROOT / "benches").glob("*.spice")
                      if "benches/trim_circuit.spice" in p.read_text()})


@pytest.mark.parametrize("deck", TIE_READERS, ids=lambda d: d.name)
def test_each_tied_deck_reads_its_ties(deck):
    text = deck.read_text()
    assert 'echo "tie_na = $tieworst"' in text
    assert re.search(r"^\s*if \$tieworst > 1\n.*\n\s*quit 1$", text, re.M)
    assert re.search(r"v\(x\w*\.xsettle\.winb\)", text)
    assert re.search(r"v\(x\w*\.xsettle\.rtail\)", text)
