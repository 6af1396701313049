#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim.py  Production trim of the reference, and its figures
# ----------------------------------------------------------------------
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from espyn.spice import (  # noqa: E402
    SpiceError as BenchError, defined_cells, environment, fill, read_points, retarget_header,
    run_deck, to_number,
)
from espyn.trim import (  # noqa: E402
    CODES, RESET_CODE, TEST_TEMP_C, TEST_VDD_V, TrimError, pick_from_log, run_procedure,
)

TRIM_VDD = TEST_VDD_V
TRIM_TEMP = TEST_TEMP_C
TESTER_LOG = "tester_log.csv"

# The reference always comes from the netlist under test, which may be
# extracted. The other cells come from ip/ when the configuration lists
# espyn_ref alone.
OTHER_CELLS = ("espyn_dist", "espyn_replica", "espyn_ota", "espyn_settle", "espyn_hold", "espyn_mux")

LNA_UNIT_A = 0.3e-3
CURRENT_CODES = range(1, 8)
WIDTH_CODES = (0, 15)


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------
def largest_step_pct(current_by_code):
    """Largest step between adjacent codes, in % of the lower code."""
    codes = sorted(current_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise BenchError("steps need a run of adjacent codes")
    steps = []
    for low, high in zip(codes, codes[1:]):
        base = current_by_code[low]
        if base <= 0:
            raise BenchError(f"current at code {low} is {base}")
        steps.append(100 * abs(current_by_code[high] - base) / base)
    return max(steps)


def worst_error_pct(current_by_point, unit):
    """Largest |I / (unit x current code) - 1| in %, keys (width, code)."""
    if not current_by_point:
        raise BenchError("no LNA points")
    worst = 0.0
    for (width, code), value in current_by_point.items():
        if code < 1:
            raise BenchError(f"current code {code} has no programmed value")
        worst = max(worst, 100 * abs(value / (unit * code) - 1))
    return worst


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def cell_includes(netlist_text, ip=ROOT / "ip"):
    """.include lines for the cells that the netlist does not define."""
    defined = defined_cells(netlist_text)
    lines = []
    for cell in OTHER_CELLS:
        if cell not in defined:
            path = ip / f"{cell}.spice"
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f".include {path}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Production trim
# ----------------------------------------------------------------------
def write_tester_log(path, rows):
    """Rows of (code, pad_ua, temp_c, vdd_v) as a tester log."""
    with open(path, "w", newline="") as log:
        writer = csv.writer(log)
        writer.writerow(["code", "pad_ua", "temp_c", "vdd_v"])
        for code, pad_ua, temp_c, vdd_v in rows:
            writer.writerow([code, f"{pad_ua:.9g}", f"{temp_c:.6g}", f"{vdd_v:.6g}"])


def production_trim(workdir, header, netlist, cells):
    """Trim code and pad readings, taken one deck a code as the tester would."""
    rows = []

    def read_pad(code):
        log = run_deck(workdir, f"trim_search_{code}", fill(
            "trim_search.spice", HEADER=header, NETLIST=netlist, CELLS=cells, CODES=code))
        pad, temp_c, vdd_v = read_points(log, "pad_point", [(code,)], 3)[(code,)]
        rows.append((code, 1e6 * pad, temp_c, vdd_v))
        return 1e6 * pad

    code, _ = run_procedure(read_pad)

    # The pick that counts is the one made from the log, which also holds
    # the simulated temperature and supply for the procedure to check.
    log_path = workdir / TESTER_LOG
    write_tester_log(log_path, rows)
    picked = pick_from_log(log_path)
    if picked != code:
        raise BenchError(f"{TESTER_LOG} gives code {picked}, the readings gave {code}")
    return picked, {row[0]: row[1] for row in rows}


def main(arguments):
    trimmed_only = arguments == ["--trimmed-only"]
    if arguments and not trimmed_only:
        raise BenchError(f"unknown arguments {' '.join(arguments)}; the only option is --trimmed-only")
    workdir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = to_number(environment("SIGNOFF_VDD"))
    temp = to_number(environment("SIGNOFF_TEMP"))
    workdir.mkdir(parents=True, exist_ok=True)
    cells = cell_includes(netlist.read_text())

    # Same settings as signoff's own runs, with the project root on the
    # source path so that the decks include benches/ by relative name.
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # production trim at 27 C and 1.80 V, whatever the run's own supply
    trim_header = workdir / "trim_header.spice"
    trim_header.write_text(retarget_header(header.read_text(), TRIM_VDD, TRIM_TEMP))
    trimmed, pad_ua = production_trim(workdir, trim_header, netlist, cells)

    # The mismatch samples need the trimmed reference alone, one operating
    # point where the whole sweep takes 47.
    if trimmed_only:
        log = run_deck(workdir, "trim_point", fill(
            "trim_point.spice", HEADER=header, NETLIST=netlist, CELLS=cells, TRIMMED=trimmed))
        (value,) = read_points(log, "code_point", [(trimmed,)], 1)[(trimmed,)]
        print(f"trim: code {trimmed} picked from {len(pad_ua)} pad readings, "
              f"{pad_ua[trimmed]:.4f} uA at the code; run at {vdd} V and {temp} C")
        print(f"iref_trimmed_ua = {1e6 * value:.6g}")
        return

    # reference and LNA at the run's own supply and temperature
    log = run_deck(workdir, "trim_measure", fill(
        "trim_measure.spice", HEADER=header, NETLIST=netlist, CELLS=cells,
        TRIMMED=trimmed))
    points = read_points(log, "code_point", [(code,) for code in CODES], 1)
    reference_ua = {code: 1e6 * values[0] for (code,), values in points.items()}
    lna_keys = [(width, code) for width in WIDTH_CODES for code in CURRENT_CODES]
    lna = {key: values[0] for key, values in read_points(log, "lna_point", lna_keys, 1).items()}

    # every figure is worked out before any is printed
    figures = {
        "iref_trimmed_ua": reference_ua[trimmed],
        "iref_untrimmed_ua": reference_ua[RESET_CODE],
        "trim_step_pct": largest_step_pct(reference_ua),
        "range_error_pct": worst_error_pct(lna, LNA_UNIT_A),
    }
    print(f"trim: code {trimmed} picked from {len(pad_ua)} pad readings, "
          f"{pad_ua[trimmed]:.4f} uA at the code, at {TRIM_VDD:g} V and {TRIM_TEMP:g} C; "
          f"run at {vdd} V and {temp} C")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
