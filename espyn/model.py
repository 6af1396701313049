# ----------------------------------------------------------------------
# model.py  LNA bias current and RF_BIAS noise, term by term
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

# ----------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------
DIODE_UNITS = 28          # D, trim mirror diode units
FIXED_UNITS = 54          # N0 as drawn
RESET_CODE = 16
TRIM_BITS = 5
LEG_RATIO = 0.6           # leg current per current code, in I_REF
UNIT_RATIO = 50           # LNA unit against one replica finger
WIDTH_CODES = range(16)



class ModelError(ValueError):
    pass


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return value


# ----------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------
def reference_current(core, trim, fixed=FIXED_UNITS, diode=DIODE_UNITS, unit_errors=None):
    """I_REF = I_C (N0 + TRIM) / D.

    unit_errors, when given, holds the relative error of the fixed
    group and of each trim bit's group of units, bit 0 first.
    """
    positive("I_C", core)
    if not (0 <= trim < 2 ** TRIM_BITS) or int(trim) != trim:
        raise ModelError(f"trim code {trim!r} is outside 0 to {2 ** TRIM_BITS - 1}")
    errors = np.zeros(1 + TRIM_BITS) if unit_errors is None else np.asarray(unit_errors, float)
    if errors.shape != (1 + TRIM_BITS,):
        raise ModelError(f"unit_errors needs {1 + TRIM_BITS} entries")
    units = fixed * (1 + errors[0])
    for bit in range(TRIM_BITS):
        if int(trim) >> bit & 1:
            units += 2 ** bit * (1 + errors[1 + bit])
    return core * units / diode


def trim_law(at_zero, at_full, diode=DIODE_UNITS):
    """I_C and N0 from the reference at codes 0 and 31."""
    positive("I_REF at code 0", at_zero)
    positive("I_REF at code 31", at_full)
    if at_full <= at_zero:
        raise ModelError("I_REF must rise from code 0 to code 31")
    full = 2 ** TRIM_BITS - 1
    step = (at_full - at_zero) / full
    return diode * step, at_zero / step


# ----------------------------------------------------------------------
# Distribution
# ----------------------------------------------------------------------
def leg_current(reference, ratio):
    """Leg current into X, ratio = I_LEG / I_REF at the code."""
    return positive("I_REF", reference) * positive("leg ratio", ratio)


def leg_term(ratio, code):
    """Leg ratio against 0.6 CUR."""
    if code < 1:
        raise ModelError(f"current code {code} has no leg")
    return ratio / (LEG_RATIO * code) - 1


# ----------------------------------------------------------------------
# Device curves
# ----------------------------------------------------------------------
class Curve:
    """Drain current against intrinsic VGS, interpolated in log scale."""

    def __init__(self, vgs, current):
        vgs, current = _monotonic(vgs, current)
        self.low, self.high = current[0], current[-1]
        self.forward = PchipInterpolator(vgs, np.log(current), extrapolate=False)
        self.inverse = PchipInterpolator(np.log(current), vgs, extrapolate=False)

    def current(self, vgs):
        value = float(np.exp(self.forward(vgs)))
        if not math.isfinite(value):
            raise ModelError(f"VGS = {vgs:.4f} V is outside the sweep")
        return value

    def gate_voltage(self, current):
        positive("current", current)
        if not self.low <= current <= self.high:
            raise ModelError(f"{current:.4g} A is outside the sweep")
        return float(self.inverse(math.log(current)))

    def gm_over_id(self, current, step=1e-4):
        vgs = self.gate_voltage(current)
        return math.log(self.current(vgs + step) / self.current(vgs - step)) / (2 * step)


def _monotonic(vgs, current):
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    if vgs.shape != current.shape or vgs.size < 4:
        raise ModelError("a device curve needs at least four points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ModelError("a device curve holds a number that is not finite")
    if np.any(current <= 0):
        raise ModelError("a device curve holds a current that is not positive")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(current) <= 0):
        raise ModelError("a device curve must rise with VGS")
    return vgs, current


def body_coefficient(grounded, lifted, lift, current):
    """dVT / dVSB of one finger at a current, from two source voltages."""
    positive("source lift", lift)
    low, high = max(grounded.low, lifted.low), min(grounded.high, lifted.high)
    current = min(max(current, low), high)
    return (lifted.gate_voltage(current) - grounded.gate_voltage(current)) / lift


@dataclass
class Finger:
    """One replica finger at two drain voltages (X)."""
    near: Curve
    drain_near: float
    far: Curve
    drain_far: float

    def __post_init__(self):
        if self.drain_near <= self.drain_far:
            raise ModelError("the near sweep needs the higher drain voltage")

    def _share(self, drain):
        return (drain - self.drain_near) / (self.drain_far - self.drain_near)

    def drain_sensitivity(self, vgs):
        """d ln(I) / dVD at a VGS."""
        return (math.log(self.near.current(vgs) / self.far.current(vgs))
                / (self.drain_near - self.drain_far))

    def current(self, vgs, drain):
        return self.near.current(vgs) * math.exp(
            self.drain_sensitivity(vgs) * (drain - self.drain_near))

    def gate_voltage(self, current, drain):
        near, far = self.near.gate_voltage(current), self.far.gate_voltage(current)
        return near + self._share(drain) * (far - near)


@dataclass
class Unit:
    """One LNA unit, swept with its own coil drop below VDD.

    Its drain moves with the other units' share of the coil drop, which
    the finger's own drain sensitivity carries, because the unit is the
    same finger and cascode. Its sweep cannot move the drain alone, as
    VLNA is also the fixed unit's cascode gate.
    """
    curve: Curve
    finger: Finger
    supply: float
    coil_drain: float

    def current(self, vgs, drain):
        own = self.curve.current(vgs)
        swept_drain = self.supply - own * self.coil_drain
        finger_vgs = self.finger.near.gate_voltage(own / UNIT_RATIO)
        return own * math.exp(self.finger.drain_sensitivity(finger_vgs) * (drain - swept_drain))


# ----------------------------------------------------------------------
# Replica against the LNA
# ----------------------------------------------------------------------
def drain_term(finger, unit, finger_current, replica_drain, lna_drain):
    """LNA unit against 50 fingers at equal VGS, from the drain voltages."""
    vgs = finger.gate_voltage(finger_current, replica_drain)
    return unit.current(vgs, lna_drain) / (UNIT_RATIO * finger_current) - 1


def lna_current(unit, gate, units, coil_source, body, supply, iterations=30):
    """I_LNA = N I_unit(VG - (1 + eta) I_LNA R_LS), drain through R_LD."""
    def step(total):
        return units * unit.current(gate - (1 + body) * total * coil_source,
                                    supply - total * unit.coil_drain)

    total = 0.0
    for _ in range(iterations):
        total = step(total)
    check = step(total)
    if not math.isfinite(total) or abs(check / total - 1) > 1e-9:
        raise ModelError(f"LNA current did not settle at VG = {gate:.4f} V")
    return total


@dataclass
class Loop:
    """OTA transfer from the closed-loop sweep: X and I_LEG against VG."""
    gate: np.ndarray
    drain: np.ndarray
    leg: np.ndarray
    reference: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.gate)
        self.gate = np.asarray(self.gate, float)[order]
        if np.any(np.diff(self.gate) <= 0):
            raise ModelError("loop sweep repeats a VG")
        self.drain = np.asarray(self.drain, float)[order]
        self.leg = np.asarray(self.leg, float)[order]
        self.reference = np.asarray(self.reference, float)[order]

    def at(self, gate):
        if not self.gate[0] <= gate <= self.gate[-1]:
            raise ModelError(f"VG = {gate:.4f} V is outside the loop sweep")
        return (float(np.interp(gate, self.gate, self.drain)),
                float(np.interp(gate, self.gate, self.leg / self.reference)))


@dataclass
class Point:
    width: int
    current: int
    reference: float
    leg_ratio: float
    drain: float
    gate: float
    finger_current: float
    lna: float
    leg_term: float
    drain_term: float
    degeneration_term: float

    @property
    def programmed(self):
        return UNIT_RATIO * LEG_RATIO * self.current * self.reference


@dataclass
class Circuit:
    """Parameters of one corner, all taken from block simulations."""
    core: float               # I_C
    fixed: float              # N0, fitted
    loop: dict                # {current code: Loop}
    finger: Finger            # one replica finger, drain at X
    unit: Unit                # one LNA unit, drain near VDD
    grounded: Curve           # bare finger, source at the bulk
    lifted: Curve             # bare finger, source lifted
    lift: float
    replica_source: float     # R_REP
    coil_source: float        # R_LS
    supply: float

    def body(self, finger_current):
        return body_coefficient(self.grounded, self.lifted, self.lift, finger_current)

    def predict(self, width, current, trim=RESET_CODE, iterations=8):
        if width not in WIDTH_CODES:
            raise ModelError(f"width code {width} is outside 0 to 15")
        if current not in self.loop:
            raise ModelError(f"no loop sweep at current code {current}")
        units = 1 + width
        reference = reference_current(self.core, trim, self.fixed)
        loop = self.loop[current]

        # replica gate, with X and the leg moved by the loop
        gate = float(np.median(loop.gate))
        for _ in range(iterations):
            drain, ratio = loop.at(gate)
            leg = leg_current(reference, ratio)
            finger = leg / units
            body = self.body(finger)
            settled = gate
            gate = (self.finger.gate_voltage(finger, drain)
                    + (1 + body) * leg * self.replica_source)
        if abs(settled - gate) > 1e-7:
            raise ModelError(f"replica gate did not settle at WIDTH={width} CUR={current}")
        drain, ratio = loop.at(gate)

        # LNA at the same gate
        lna = lna_current(self.unit, gate, units, self.coil_source, body, self.supply)
        drain_error = drain_term(self.finger, self.unit, finger, drain,
                                 self.supply - lna * self.unit.coil_drain)
        return Point(
            width=width, current=current, reference=reference, leg_ratio=ratio,
            drain=drain, gate=gate, finger_current=finger, lna=lna,
            leg_term=leg_term(ratio, current),
            drain_term=drain_error,
            degeneration_term=lna / (units * UNIT_RATIO * finger * (1 + drain_error)) - 1,
        )


def product(point):
    """I_LNA as the product of its terms, equal to point.lna."""
    return (point.programmed * (1 + point.leg_term) * (1 + point.drain_term)
            * (1 + point.degeneration_term))


# ----------------------------------------------------------------------
# Comparison with the transistors
# ----------------------------------------------------------------------
def worst_error_pct(model, transistors):
    """Largest |model / transistors - 1| in %, over the same keys."""
    if not transistors:
        raise ModelError("no transistor points")
    if set(model) != set(transistors):
        missing = sorted(set(model) ^ set(transistors))
        raise ModelError(f"model and transistors differ in points, first {missing[0]}")
    worst = 0.0
    for key, simulated in transistors.items():
        positive(f"transistor current at {key}", simulated)
        worst = max(worst, 100 * abs(model[key] / simulated - 1))
    return worst


# ----------------------------------------------------------------------
# RF_BIAS noise at the LNA gate
# ----------------------------------------------------------------------
def reference_noise(leg_density, transconductance):
    """Leg current noise referred to VG through the replica's gm, V/rtHz."""
    return np.asarray(leg_density, float) / positive("replica gm", transconductance)


def rf_bias_noise(transfer, replica, reference, isolation):
    """RF_BIAS noise density at the LNA gate, V/rtHz.

    The loop holds VG at the replica's input noise plus the leg noise
    referred through gm, well inside its bandwidth. R_ISO and C_D pass
    that with the transfer |H|, and R_ISO adds its own filtered noise.
    All densities are in V/rtHz at the same frequencies.
    """
    transfer, replica, reference, isolation = (
        np.asarray(value, float) for value in (transfer, replica, reference, isolation))
    if not transfer.shape == replica.shape == reference.shape == isolation.shape:
        raise ModelError("noise densities must share their frequencies")
    return np.sqrt(transfer ** 2 * (replica ** 2 + reference ** 2) + isolation ** 2)
