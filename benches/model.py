#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py  Model parameters from block runs, against the circuit
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from espyn import model  # noqa: E402
from espyn.spice import (  # noqa: E402
    SpiceError, environment, fill, read_points, read_table, run_deck, spiceinit, to_number)

CURRENT_CODES = (1, 7)

# RF_BIAS noise is judged from 1 to 5 MHz, and is largest with one
# replica finger at the lowest current.
NOISE_POINT = (0, 1)
NOISE_BAND = (1e6, 5e6)

# Drain voltages of the two device sweeps: X is bracketed around
# VDD - 0.3 V, and the LNA drain sits below VDD by its coil's drop.
REPLICA_DRAINS = (0.25, 0.35)
SOURCE_LIFT = 0.01

LEVEL_CURRENT = 1e-7      # below this a sweep point is leakage


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------
def bias_parameters(workdir, header, netlist, codes=CURRENT_CODES):
    log = run_deck(workdir, "model_bias", fill(
        "model_bias.spice", HEADER=header, NETLIST=netlist,
        CURRENTS=" ".join(str(code) for code in codes)))
    law = read_points(log, "trim_point", [(0,), (31,), (16,)], 1)
    core, fixed = model.trim_law(law[(0,)][0], law[(31,)][0])
    loops = {}
    for code in codes:
        table = read_table(workdir / f"bias_{code}", ["leg", "drain", "gate", "reference"])
        loops[code] = model.Loop(gate=table["gate"], drain=table["drain"],
                                 leg=table["leg"], reference=table["reference"])
    return core, fixed, law[(16,)][0], loops


def device_curves(workdir, header, netlist, supply):
    run_deck(workdir, "model_finger", fill(
        "model_finger.spice", HEADER=header, NETLIST=netlist,
        XLOW=REPLICA_DRAINS[0], XHIGH=REPLICA_DRAINS[1], LIFT=SOURCE_LIFT))
    names = ["replica", "replica_source", "unit", "unit_source", "unit_drain", "bare"]
    near = read_table(workdir / "finger_near.dat", names)
    far = read_table(workdir / "finger_far.dat", names)

    def curve(table, name, lift=0.0, body=None):
        keep = table[name] > LEVEL_CURRENT
        gate, current = table["scale"][keep], table[name][keep]
        if body is None:
            return model.Curve(gate - lift, current)
        source = table[f"{name}_source"][keep]
        shift = np.array([(1 + body(value)) for value in current])
        return model.Curve(gate - shift * source, current)

    grounded = curve(near, "bare")
    lifted = curve(far, "bare", SOURCE_LIFT)

    def body(current):
        return model.body_coefficient(grounded, lifted, SOURCE_LIFT, current)

    finger = model.Finger(curve(near, "replica", body=body), supply - REPLICA_DRAINS[0],
                          curve(far, "replica", body=body), supply - REPLICA_DRAINS[1])
    unit_curve = curve(near, "unit", body=lambda current: body(current / model.UNIT_RATIO))

    # series resistances at the largest current of the near sweep
    top = -1
    replica_source = near["replica_source"][top] / near["replica"][top]
    coil_source = near["unit_source"][top] / near["unit"][top]
    coil_drain = (supply - near["unit_drain"][top]) / near["unit"][top]
    unit = model.Unit(unit_curve, finger, supply, coil_drain)
    return finger, unit, grounded, lifted, replica_source, coil_source


def corner_model(workdir, header, netlist, supply, codes=CURRENT_CODES):
    """The model of the run's corner, and I_REF at the reset code as simulated."""
    core, fixed, reset_reference, loops = bias_parameters(workdir, header, netlist, codes)
    finger, unit, grounded, lifted, replica_source, coil_source = device_curves(
        workdir, header, netlist, supply)
    circuit = model.Circuit(
        core=core, fixed=fixed, loop=loops, finger=finger, unit=unit,
        grounded=grounded, lifted=lifted, lift=SOURCE_LIFT,
        replica_source=replica_source, coil_source=coil_source, supply=supply)
    return circuit, reset_reference


def noise_densities(workdir, header, netlist, point):
    """Densities and |H| at a point, as arrays over one frequency grid."""
    run_deck(workdir, "model_noise", fill(
        "model_noise.spice", HEADER=header, NETLIST=netlist,
        GATE=f"{point.gate:.6f}", DRAIN=f"{point.drain:.6f}", CURRENT=point.current))
    tables = {name: read_table(workdir / f"noise_{name}", [column]) for name, column in (
        ("replica", "replica_input"), ("leg", "leg"),
        ("isolation", "isolation_noise"), ("transfer", "isolation_gain"))}
    frequency = tables["replica"]["scale"]
    for name, table in tables.items():
        if table["scale"].shape != frequency.shape or np.any(
                abs(table["scale"] / frequency - 1) > 1e-6):
            raise SpiceError(f"noise_{name} is not on the replica's frequency grid")
    return (frequency, tables["replica"]["replica_input"], tables["leg"]["leg"],
            tables["isolation"]["isolation_noise"], tables["transfer"]["isolation_gain"])


def circuit_points(workdir, header, netlist):
    log = run_deck(workdir, "model_circuit", fill(
        "model_circuit.spice", HEADER=header, NETLIST=netlist,
        CURRENTS=" ".join(str(code) for code in CURRENT_CODES)))
    keys = [(width, code) for code in CURRENT_CODES for width in model.WIDTH_CODES]
    return read_points(log, "lna_point", keys, 5)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    supply = to_number(environment("SIGNOFF_VDD"))
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)

    circuit, reset_reference = corner_model(workdir, header, netlist, supply)
    simulated = circuit_points(workdir, header, netlist)

    # model against transistors, point by point
    predicted = {}
    transistors = {}
    for (width, code), values in sorted(simulated.items()):
        point = circuit.predict(width, code)
        predicted[(width, code)] = model.product(point)
        transistors[(width, code)] = values[0]
        print(f"point W={width:2d} C={code} model {1e3 * predicted[(width, code)]:.5f} mA "
              f"circuit {1e3 * values[0]:.5f} mA  leg {100 * point.leg_term:+.3f}% "
              f"drain {100 * point.drain_term:+.3f}% degeneration "
              f"{100 * point.degeneration_term:+.3f}%  X {point.drain:.4f}/{values[2]:.4f} V "
              f"VG {point.gate:.4f}/{values[4]:.4f} V")

    # RF_BIAS noise at the worst code
    point = circuit.predict(*NOISE_POINT)
    frequency, replica, leg, isolation, transfer = noise_densities(
        workdir, header, netlist, point)
    transconductance = circuit.finger.near.gm_over_id(point.finger_current) * point.finger_current
    reference = model.reference_noise(leg, transconductance)
    total = model.rf_bias_noise(transfer, replica, reference, isolation)
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1] * (1 + 1e-9))
    if band.sum() < 2:
        raise SpiceError("the noise grid holds too few points from 1 to 5 MHz")
    worst = int(np.argmax(np.where(band, total, -1)))
    print(f"noise at WIDTH={NOISE_POINT[0]} CUR={NOISE_POINT[1]}, "
          f"{frequency[worst] / 1e6:.2f} MHz: total {1e9 * total[worst]:.3f}, replica "
          f"{1e9 * transfer[worst] * replica[worst]:.3f}, reference "
          f"{1e9 * transfer[worst] * reference[worst]:.3f}, R_ISO "
          f"{1e9 * isolation[worst]:.3f} nV/rtHz")

    law_reference = model.reference_current(circuit.core, model.RESET_CODE, circuit.fixed)
    figures = {
        "lna_error_pct": model.worst_error_pct(predicted, transistors),
        "core_ua": 1e6 * circuit.core,
        "fixed_units": circuit.fixed,
        "law_error_pct": 100 * abs(law_reference / reset_reference - 1),
        "replica_source_ohm": circuit.replica_source,
        "coil_source_ohm": circuit.coil_source,
        "vn_nv": 1e9 * total[worst],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
