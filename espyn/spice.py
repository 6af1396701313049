# ----------------------------------------------------------------------
# spice.py  ngspice runs and output readers for command benches
# ----------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ngspice lines that mean a run cannot be trusted. A failed operating
# point falls back to a transient one, which is caught here too.
FATAL = re.compile(
    r"^\s*Error|Transient op|singular matrix|[Tt]imestep too small|No Convergence",
    re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def spiceinit(workdir):
    """Signoff's own ngspice settings, with the project root on the path."""
    (Path(workdir) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def replace_once(text, pattern, line, name):
    """Text with the one line matching pattern replaced by line."""
    pattern = re.compile(pattern, re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise SpiceError(f"header must hold exactly one {name} line")
    return pattern.sub(line, text)


def retarget_header(text, vdd=None, temp=None):
    """Header text moved to another supply, temperature or both."""
    if temp is not None:
        text = replace_once(text, r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", ".temp")
    if vdd is not None:
        text = replace_once(text, r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$",
                            f".param vdd={vdd:g}", ".param vdd")
    return text


def defined_cells(netlist_text):
    """Lower-case names of the subcircuits a netlist defines."""
    return {name.lower() for name in re.findall(
        r"^[ \t]*\.subckt[ \t]+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE)}


def fill(template, **values):
    text = (BENCHES / template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise SpiceError(f"{template}: {left.group(0)} not filled")
    return text


def check_log(log):
    """Raise if the ngspice log shows an error or a fallback."""
    found = FATAL.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:].splitlines()[0]
        raise SpiceError(f"ngspice reported: {line.strip()}")


def run_deck(workdir, name, text):
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=workdir, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {name}")
    check_log(log)
    return log


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------
def to_number(text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"not a finite number: {text!r}")
    return value


def read_points(log, tag, keys, columns):
    """Return {key: [values]} from lines 'tag k1 .. kn v1 .. vm'.

    keys is the exact set of keys expected (tuples of ints); every one
    must appear once, with `columns` numbers after it.
    """
    expected = set(keys)
    if not expected:
        raise SpiceError(f"no {tag} points expected")
    width = len(next(iter(expected)))
    points = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 1 + width + columns:
            raise SpiceError(f"garbled line: {line!r}")
        try:
            key = tuple(int(field) for field in fields[1:1 + width])
        except ValueError:
            raise SpiceError(f"garbled line: {line!r}") from None
        if key not in expected:
            raise SpiceError(f"unexpected point {key} in {line!r}")
        if key in points:
            raise SpiceError(f"point {key} printed twice")
        points[key] = [to_number(field) for field in fields[1 + width:]]
    missing = sorted(expected - set(points))
    if missing:
        raise SpiceError(f"{len(missing)} {tag} lines missing, first {missing[0]}")
    return points


def read_table(path, names):
    """Columns of a wrdata file written with one scale and vector names.

    Returns {name: array} for the scale and every name asked for; the
    file must hold at least two rows and finite numbers only.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"{path.name} holds no sweep")
    header = [name.lower() for name in lines[0]]
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise SpiceError(f"{path.name}: row of {len(fields)} fields under {len(header)} names")
        rows.append([to_number(field) for field in fields])
    data = np.array(rows)
    table = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in header[1:]:
            raise SpiceError(f"{path.name} has no column {name}")
        table[name] = data[:, header.index(name.lower())]
    return table
