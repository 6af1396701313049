# ----------------------------------------------------------------------
# sigmas.py  Block mismatch sigmas from short fixed-seed runs
# ----------------------------------------------------------------------
"""Mismatch sigmas of the blocks, for a yield model.

Every kit device instance draws its own mismatch, so a deck holding K
repeated copies of a block gives K samples in one run. This was checked
on sigma_finger with two copies at tt, 27 C, 1.80 V: with
MC_MM_SWITCH=1 and seed 1 the fingers gave 5.74 and 5.34 uA at
VG = 0.76 V, and with MC_MM_SWITCH=0 both gave 6.124 uA at 0.75 V, equal
to the last digit. sigma_dist behaved the same (pad copies of 9.945 and
9.969 uA against 9.998 uA for both without mismatch).
"""
import math
import sys
from pathlib import Path

import numpy as np

from espyn.spice import (
    SpiceError, defined_cells, fill, read_points, read_table, replace_once, retarget_header, run_deck, spiceinit)
from espyn.trim import LAW_DIVISOR, LAW_OFFSET, TEST_TEMP_C, TEST_VDD_V

SEED = 11
COPIES = 20
FEWEST_COPIES = 5

# Reference
LAW_CODES = (0, 1, 2, 4, 8, 16, 31)
TRIM_BITS = range(5)
FULL_CODE = 31

# Distribution and pad copy
INPUT_A = 10e-6
CURRENT_CODES = range(1, 8)
COPY_CODE = 7

# Replica finger and LNA unit
FINGER_TARGET_A = 6e-6
GATE_START_V = 0.3
GATE_STOP_V = 1.0
GATE_STEP_V = 0.005
FINGER_TABLE = "sigma_finger.txt"

CELLS = ("espyn_ref", "espyn_dist", "espyn_mux", "espyn_replica")


class SigmaError(SpiceError):
    pass


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------
def finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise SigmaError(f"{name}: expected one value a copy")
    if not np.all(np.isfinite(values)):
        raise SigmaError(f"{name}: value not finite")
    if len(values) < FEWEST_COPIES:
        raise SigmaError(f"{name}: {len(values)} copies, at least {FEWEST_COPIES} needed")
    return values


def relative_sigma(values, name):
    """Sample sigma over the mean, for a quantity that must be positive."""
    values = finite(values, name)
    mean = values.mean()
    if mean <= 0:
        raise SigmaError(f"{name}: mean {mean:.4g} is not positive")
    return float(values.std(ddof=1) / mean), float(mean)


def ratio_sigma(outputs, inputs, name):
    """Relative sigma and mean of output / input over the copies."""
    outputs = finite(outputs, name)
    inputs = finite(inputs, name)
    if len(outputs) != len(inputs):
        raise SigmaError(f"{name}: {len(outputs)} outputs against {len(inputs)} inputs")
    if np.any(inputs <= 0):
        raise SigmaError(f"{name}: input not positive")
    return relative_sigma(outputs / inputs, name)


# ----------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------
def positive_readings(readings, needed, name):
    for code in needed:
        if code not in readings:
            raise SigmaError(f"{name}: no reading at code {code}")
    for code, current in readings.items():
        if not math.isfinite(current) or current <= 0:
            raise SigmaError(f"{name}: reading {current!r} at code {code}")


def fit_law(readings, name="reference"):
    """Core current I_C and offset N0 of I = I_C (N0 + code) / 28.

    A least-squares line through every reading, which must include
    codes 0 and 31.
    """
    positive_readings(readings, (0, FULL_CODE), name)
    codes = np.array(sorted(readings), dtype=float)
    currents = np.array([readings[code] for code in sorted(readings)])
    slope, intercept = np.polyfit(codes, currents, 1)
    if slope <= 0:
        raise SigmaError(f"{name}: current falls with the code")
    return float(LAW_DIVISOR * slope), float(intercept / slope)


def bit_weights(readings, name="reference"):
    """Each bit's weight in units of I(0) / N0, over its 2^k units."""
    positive_readings(readings, (0,) + tuple(2**bit for bit in TRIM_BITS), name)
    unit = readings[0] / LAW_OFFSET
    return {bit: (readings[2**bit] - readings[0]) / (2**bit * unit) for bit in TRIM_BITS}


def unit_sigma(weights_by_copy):
    """Relative sigma of one trim unit, and of each bit, over the copies.

    A bit's sigma times sqrt(2^k) estimates one unit's. The bits are read
    against the 54 fixed units, whose own error adds 1/54 to each bit's
    relative variance in units of one unit's, so that share is taken out
    before the bits are pooled.
    """
    bits = {}
    estimates = []
    for bit in TRIM_BITS:
        values = [weights[bit] for weights in weights_by_copy]
        sigma, _ = relative_sigma(values, f"trim bit {bit}")
        bits[bit] = sigma
        estimates.append(sigma**2 / (1 / 2**bit + 1 / LAW_OFFSET))
    return float(math.sqrt(sum(estimates) / len(estimates))), bits


# ----------------------------------------------------------------------
# Threshold from the current spread
# ----------------------------------------------------------------------
def gate_for_current(gate, current, target, name):
    """Gate voltage at which the current reaches target, interpolated in log."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(gate) < 2 or len(gate) != len(current) or np.any(np.diff(gate) <= 0):
        raise SigmaError(f"{name}: gate sweep must rise")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise SigmaError(f"{name}: current not positive")
    logs = np.log(current)
    if np.any(np.diff(logs) <= 0):
        raise SigmaError(f"{name}: current does not rise with the gate")
    if not logs[0] <= math.log(target) <= logs[-1]:
        raise SigmaError(f"{name}: {target:.3g} A is outside the sweep")
    return float(np.interp(math.log(target), logs, gate))


def log_current_at(gate, current, voltage, name):
    """ln I at the voltage, and gm/ID from a central difference of one step."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise SigmaError(f"{name}: current not positive")
    step = gate[1] - gate[0]
    if not gate[0] + step <= voltage <= gate[-1] - step:
        raise SigmaError(f"{name}: {voltage:.4g} V too near the end of the sweep")
    logs = np.log(current)
    low, middle, high = np.interp([voltage - step, voltage, voltage + step], gate, logs)
    return float(middle), float((high - low) / (2 * step))


def sigma_vt(log_currents, gm_over_id, name):
    """Threshold sigma in volts from the spread of ln I and the mean gm/ID.

    The log is used in place of dI / I because one finger spreads by about
    30%, where the current is visibly exponential in the offset.
    """
    log_currents = finite(log_currents, name)
    gm_over_id = finite(gm_over_id, name)
    if np.any(gm_over_id <= 0):
        raise SigmaError(f"{name}: gm/ID not positive")
    return float(log_currents.std(ddof=1) / gm_over_id.mean()), float(gm_over_id.mean())


# ----------------------------------------------------------------------
# Headers and decks
# ----------------------------------------------------------------------
def mismatch_header(text, seed, vdd=None, temp=None):
    """Header with mismatch on and a fixed seed, optionally moved in supply and temperature."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SigmaError(f"seed {seed!r} is not a positive integer")
    try:
        text = replace_once(text, r"^\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*\S+[ \t]*$",
                            ".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH")
        text = replace_once(text, r"^\.option[ \t]+seed[ \t]*=[ \t]*\S+[ \t]*$",
                            f".option seed={seed}", ".option seed")
        return retarget_header(text, vdd, temp)
    except SpiceError as error:
        raise SigmaError(str(error)) from None


def check_cells(netlist_text):
    defined = defined_cells(netlist_text)
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise SigmaError(f"netlist lacks {', '.join(missing)}")


def indices(copies):
    return " ".join(str(copy) for copy in range(1, copies + 1))


def reference_copies(count):
    return "\n".join(
        f"XR{copy} VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF{copy} espyn_ref\n"
        f"VIREF{copy} IREF{copy} 0 {{vdd-1.15}}" for copy in range(1, count + 1))


def distribution_copies(count):
    return "\n".join(
        f"XD{copy} VDD 0 CUR2 CUR1 CUR0 TEST1 TEST0 X{copy} PAD{copy} sigma_dist_copy\n"
        f"VX{copy} X{copy} 0 {{vdd-0.3}}\n"
        f"VPAD{copy} PAD{copy} 0 0.9" for copy in range(1, count + 1))


def finger_copies(count):
    return "\n".join(
        f"XF{copy} VDD 0 VG X{copy} DLNA{copy} sigma_finger_copy\n"
        f"VX{copy} X{copy} 0 {{vdd-0.3}}\n"
        f"VDLNA{copy} DLNA{copy} 0 {{vdd-0.3}}" for copy in range(1, count + 1))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def reference_readings(workdir, header_text, netlist, seed, copies):
    """Readings {code: A} of each reference copy, one copy a run.

    A deck of several references falls back to gmin stepping at every
    point and runs 13 times slower at five copies than five decks of one,
    so each copy gets its own run and its own seed (seed, seed + 1, ...).
    """
    readings = []
    for copy in range(1, copies + 1):
        header = workdir / f"sigma_ref_header_{copy}.spice"
        header.write_text(mismatch_header(header_text, seed + copy - 1,
                                          TEST_VDD_V, TEST_TEMP_C))
        log = run_deck(workdir, f"sigma_ref_{copy}", fill(
            "sigma_ref.spice", HEADER=header, NETLIST=netlist,
            COPIES=reference_copies(1), INDICES=indices(1)))
        points = read_points(log, "ref_point", [(code, 1) for code in LAW_CODES], 1)
        readings.append({code: values[0] for (code, _), values in points.items()})
    return readings


def distribution_currents(workdir, name, header, netlist, copies):
    """{(code, copy): (leg A, pad A)} for current codes 0 to 7."""
    log = run_deck(workdir, name, fill(
        "sigma_dist.spice", HEADER=header, NETLIST=netlist,
        COPIES=distribution_copies(copies), INDICES=indices(copies)))
    keys = [(code, copy) for code in range(8) for copy in range(1, copies + 1)]
    return {key: tuple(values) for key, values in
            read_points(log, "dist_point", keys, 2).items()}


def finger_sweep(workdir, header, netlist, copies):
    names = [f"{kind}{copy}" for copy in range(1, copies + 1) for kind in ("finger", "unit")]
    table = workdir / FINGER_TABLE
    if table.exists():
        table.unlink()
    run_deck(workdir, "sigma_finger", fill(
        "sigma_finger.spice", HEADER=header, NETLIST=netlist,
        COPIES=finger_copies(copies), INDICES=indices(copies),
        START=GATE_START_V, STOP=GATE_STOP_V, STEP=GATE_STEP_V,
        TABLE=FINGER_TABLE, VECTORS=" ".join(names)))
    return read_table(table, names)


# ----------------------------------------------------------------------
# Block sigmas
# ----------------------------------------------------------------------
def block_sigmas(workdir, header_path, netlist_path, seed=SEED, copies=COPIES):
    """Relative mismatch sigmas of the blocks, and the means behind them.

    The reference and the pad copy run at 27 C and 1.80 V, the production
    trim conditions. The legs and the replica finger run at the header's
    own supply and temperature.
    """
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < FEWEST_COPIES:
        raise SigmaError(f"{copies!r} copies, at least {FEWEST_COPIES} needed")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist_path).resolve()
    header_text = Path(header_path).read_text()
    check_cells(netlist.read_text())
    spiceinit(workdir)

    trim_header = workdir / "sigma_trim_header.spice"
    trim_header.write_text(mismatch_header(header_text, seed, TEST_VDD_V, TEST_TEMP_C))
    corner_header = workdir / "sigma_corner_header.spice"
    corner_header.write_text(mismatch_header(header_text, seed))

    # reference law and trim units
    readings = reference_readings(workdir, header_text, netlist, seed, copies)
    laws = [fit_law(reading, f"reference copy {copy}")
            for copy, reading in enumerate(readings, 1)]
    sigma_core, core_mean = relative_sigma([core for core, _ in laws], "core current")
    _, offset_mean = relative_sigma([offset for _, offset in laws], "law offset")
    sigma_unit, sigma_bit = unit_sigma(
        [bit_weights(reading, f"reference copy {copy}")
         for copy, reading in enumerate(readings, 1)])

    # pad copy at the trim conditions
    trim_points = distribution_currents(workdir, "sigma_dist_trim", trim_header, netlist, copies)
    pads = [trim_points[(COPY_CODE, copy)][1] for copy in range(1, copies + 1)]
    sigma_copy, copy_mean = ratio_sigma(pads, [INPUT_A] * copies, "pad copy")

    # distribution legs at the run's corner
    if corner_header.read_text() == trim_header.read_text():
        corner_points = trim_points
    else:
        corner_points = distribution_currents(
            workdir, "sigma_dist_corner", corner_header, netlist, copies)
    sigma_leg = {}
    leg_mean = {}
    for code in CURRENT_CODES:
        legs = [corner_points[(code, copy)][0] for copy in range(1, copies + 1)]
        sigma_leg[code], leg_mean[code] = ratio_sigma(
            legs, [INPUT_A] * copies, f"leg at current code {code}")

    # replica finger and LNA unit at the run's corner
    sweep = finger_sweep(workdir, corner_header, netlist, copies)
    gate = sweep["scale"]
    fingers = [sweep[f"finger{copy}"] for copy in range(1, copies + 1)]
    units = [sweep[f"unit{copy}"] for copy in range(1, copies + 1)]
    finger_gate = gate_for_current(gate, np.mean(fingers, axis=0), FINGER_TARGET_A,
                                   "finger mean")
    figures = {}
    for kind, currents in (("finger", fingers), ("unit", units)):
        points = [log_current_at(gate, current, finger_gate, f"{kind} copy {copy}")
                  for copy, current in enumerate(currents, 1)]
        logs = [point[0] for point in points]
        sigma, gm_over_id = sigma_vt(logs, [point[1] for point in points], kind)
        figures[kind] = (sigma, gm_over_id, float(np.mean(np.exp(logs))))

    return {
        "seed": seed,
        "copies": copies,
        "sigma_core": sigma_core,
        "core_mean_a": core_mean,
        "offset_mean": offset_mean,
        "sigma_unit": sigma_unit,
        "sigma_bit": sigma_bit,
        "sigma_copy": sigma_copy,
        "copy_mean": copy_mean,
        "sigma_leg": sigma_leg,
        "leg_mean": leg_mean,
        "input_a": INPUT_A,
        "sigma_vt_finger": figures["finger"][0],
        "sigma_vt_unit": figures["unit"][0],
        "gm_over_id_finger": figures["finger"][1],
        "gm_over_id_unit": figures["unit"][1],
        "finger_mean_a": figures["finger"][2],
        "unit_mean_a": figures["unit"][2],
        "finger_gate_v": finger_gate,
    }


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m espyn.sigmas WORKDIR HEADER NETLIST", file=sys.stderr)
        return 2
    try:
        sigmas = block_sigmas(*arguments)
    except (SpiceError, OSError) as error:
        print(f"sigmas: {error}", file=sys.stderr)
        return 1
    for name, value in sigmas.items():
        if isinstance(value, dict):
            for key, item in value.items():
                print(f"{name}[{key}] = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
