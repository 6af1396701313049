#!/usr/bin/env python3
# ----------------------------------------------------------------------
# yield.py  Production trim yield on model dies
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from espyn import model, sigmas, trim  # noqa: E402
from espyn.spice import (  # noqa: E402
    SpiceError, environment, fill, read_points, retarget_header, run_deck, spiceinit,
    to_number)

DIES = 2000
DIE_SEED = 8
SUPPLY_ENDS = (162, 198)              # in 10 mV, as the deck prints them
TESTER_SUPPLY = 180
REFERENCE_LIMIT = 0.02
LNA_LIMIT = 0.03
CURRENT_CODES = range(1, 8)


# ----------------------------------------------------------------------
# Nominal laws at 27 C
# ----------------------------------------------------------------------
def supply_laws(workdir, header, netlist):
    """{supply: (I_C, N0)} of the reference at 27 C, from codes 0 and 31."""
    trim_header = workdir / "yield_header.spice"
    trim_header.write_text(retarget_header(header.read_text(), temp=trim.TEST_TEMP_C))
    log = run_deck(workdir, "yield_ref", fill(
        "yield_ref.spice", HEADER=trim_header, NETLIST=netlist))
    supplies = SUPPLY_ENDS + (TESTER_SUPPLY,)
    points = read_points(log, "law_point",
                         [(code, supply) for code in (0, 31) for supply in supplies], 1)
    return {supply: model.trim_law(points[(0, supply)][0], points[(31, supply)][0])
            for supply in supplies}


# ----------------------------------------------------------------------
# Dies
# ----------------------------------------------------------------------
def draw_units(generator, sigma_unit):
    """Relative error of the fixed group and of each bit's group."""
    sizes = [model.FIXED_UNITS] + [2 ** bit for bit in range(model.TRIM_BITS)]
    return np.array([generator.normal(0, sigma_unit / math.sqrt(size)) for size in sizes])


def trimmed_die(laws, core_error, unit_errors, copy_gain):
    """Code picked from the die's pad reading, and its reference at both ends."""
    core, fixed = laws[TESTER_SUPPLY]

    def read_pad(code):
        reference = model.reference_current(core * (1 + core_error), code, fixed,
                                            unit_errors=unit_errors)
        return 1e6 * reference * copy_gain

    code, _ = trim.run_procedure(read_pad)
    ends = []
    for supply in SUPPLY_ENDS:
        core, fixed = laws[supply]
        ends.append(model.reference_current(core * (1 + core_error), code, fixed,
                                            unit_errors=unit_errors))
    return code, ends


def lna_error(nominal, finger_offsets, unit_offsets, leg_error):
    """Worst |I_LNA / programmed - 1| of one die over its points.

    The loop moves VG until the replica's fingers, each off by its own
    threshold offset, carry the leg current. The LNA units see the same
    VG with offsets of their own, so the current scales by the ratio of
    the two averages of exp(-gm/ID dVT).
    """
    worst = 0.0
    for (width, code), (systematic, slope) in nominal.items():
        units = 1 + width
        replica = np.mean(np.exp(-slope * finger_offsets[:units]))
        lna = np.mean(np.exp(-slope * unit_offsets[:units]))
        error = (1 + systematic) * (1 + leg_error[code]) * lna / replica - 1
        worst = max(worst, abs(error))
    return worst


def yield_pct(passed):
    if not len(passed):
        raise SpiceError("no dies")
    return 100 * float(np.mean(passed))


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def main():
    workdir = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    supply = to_number(environment("SIGNOFF_VDD"))
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)

    # mismatch sigmas of this corner, from short block runs
    spread = sigmas.block_sigmas(workdir, header, netlist)

    # nominal model of this corner
    laws = supply_laws(workdir, header, netlist)
    circuit, _ = model_bench.corner_model(workdir, header, netlist, supply, CURRENT_CODES)
    nominal = {}
    for code in CURRENT_CODES:
        for width in model.WIDTH_CODES:
            point = circuit.predict(width, code)
            slope = circuit.finger.near.gm_over_id(point.finger_current)
            nominal[(width, code)] = (point.lna / point.programmed - 1, slope)

    # dies
    generator = np.random.default_rng(DIE_SEED)
    trimmed, held = [], []
    for _ in range(DIES):
        core_error = generator.normal(0, spread["sigma_core"])
        unit_errors = draw_units(generator, spread["sigma_unit"])
        copy_gain = spread["copy_mean"] * (1 + generator.normal(0, spread["sigma_copy"]))
        try:
            _, ends = trimmed_die(laws, core_error, unit_errors, copy_gain)
            good = all(abs(1e6 * value / trim.TARGET_UA - 1) <= REFERENCE_LIMIT for value in ends)
        except trim.TrimError:
            good = False
        trimmed.append(good)

        finger_offsets = generator.normal(0, spread["sigma_vt_finger"], 16)
        unit_offsets = generator.normal(0, spread["sigma_vt_unit"], 16)
        leg_error = {code: generator.normal(0, spread["sigma_leg"][code])
                     for code in CURRENT_CODES}
        held.append(lna_error(nominal, finger_offsets, unit_offsets, leg_error) <= LNA_LIMIT)

    print(f"yield: {DIES} dies, seed {DIE_SEED}; block sigmas from {spread['copies']} "
          f"copies, seed {spread['seed']}")
    figures = {
        "trim_yield_pct": yield_pct(trimmed),
        "lna_yield_pct": yield_pct(held),
        "sigma_core_pct": 100 * spread["sigma_core"],
        "sigma_unit_pct": 100 * spread["sigma_unit"],
        "sigma_copy_pct": 100 * spread["sigma_copy"],
        "sigma_vt_finger_mv": 1e3 * spread["sigma_vt_finger"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, model.ModelError, trim.TrimError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
