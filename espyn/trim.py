# ----------------------------------------------------------------------
# trim.py  Production trim of the reference from pad readings
# ----------------------------------------------------------------------
import argparse
import csv
import math
import sys
from dataclasses import dataclass

# Tester conditions
TEST_TEMP_C = 27.0
TEMP_TOLERANCE_C = 2.0
TEST_VDD_V = 1.80
VDD_TOLERANCE_V = 0.010

# Trim law, I_REF = I_C (LAW_OFFSET + code) / LAW_DIVISOR
LAW_OFFSET = 54
LAW_DIVISOR = 28
RESET_CODE = 16
CODES = range(32)
TARGET_UA = 10.0

# Confirmation
MOST_STEPS_OFF = 3
MOST_READINGS = 3

COLUMNS = ("code", "pad_ua", "temp_c", "vdd_v")

# A reference near 10 uA never reads below 1 nA, so a log whose pad
# currents all do so was written in amperes.
AMPERES_BELOW_UA = 1e-3

# Decimal readings land a few ulps off a limit they sit exactly on, so
# every comparison against a limit gets this much slack.
SLACK = 1e-9


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    code: int
    pad_ua: float
    temp_c: float
    vdd_v: float


# ----------------------------------------------------------------------
# Checking readings
# ----------------------------------------------------------------------
def within(value, limit):
    """True when value <= limit, and false for NaN."""
    return value <= limit + SLACK


def check_reading(reading):
    code = reading.code
    if isinstance(code, bool) or not isinstance(code, (int, float)) \
            or not math.isfinite(code) or code != int(code):
        raise TrimError(f"code {code!r} is not an integer")
    if int(code) not in CODES:
        raise TrimError(f"code {int(code)} is outside {CODES[0]}..{CODES[-1]}")
    if not within(abs(reading.temp_c - TEST_TEMP_C), TEMP_TOLERANCE_C):
        raise TrimError(f"temperature {reading.temp_c} C at code {int(code)} is not "
                        f"{TEST_TEMP_C:g} C within {TEMP_TOLERANCE_C:g} C")
    if not within(abs(reading.vdd_v - TEST_VDD_V), VDD_TOLERANCE_V):
        raise TrimError(f"supply {reading.vdd_v} V at code {int(code)} is not "
                        f"{TEST_VDD_V:.2f} V within {1000 * VDD_TOLERANCE_V:g} mV")
    if not math.isfinite(reading.pad_ua):
        raise TrimError(f"pad current {reading.pad_ua} uA at code {int(code)} is not finite")
    if reading.pad_ua <= 0:
        raise TrimError(f"pad current {reading.pad_ua} uA at code {int(code)} is not positive")


def by_code(readings):
    """Checked readings as {code: pad current in uA}."""
    table = {}
    for reading in readings:
        check_reading(reading)
        code = int(reading.code)
        if code in table:
            raise TrimError(f"duplicate code {code}")
        table[code] = reading.pad_ua
    return table


# ----------------------------------------------------------------------
# Tester log
# ----------------------------------------------------------------------
def to_number(text, column):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"{column} {text!r} is not a number") from None


def read_log(path, allow_empty=False):
    """Readings of a tester log, one a row, every one checked."""
    try:
        with open(path, newline="", encoding="utf-8") as log:
            rows = list(csv.reader(log))
    except UnicodeDecodeError:
        raise TrimError(f"{path} is not a text file") from None
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None

    rows = [(line, row) for line, row in enumerate(rows, 1)
            if any(field.strip() for field in row)]
    if not rows:
        raise TrimError(f"{path} is empty")

    _, header = rows[0]
    names = [field.strip().lower() for field in header]
    for name in COLUMNS:
        if name not in names:
            raise TrimError(f"{path}: missing column {name}")
        if names.count(name) > 1:
            raise TrimError(f"{path}: column {name} appears twice")
    index = {name: names.index(name) for name in COLUMNS}
    if len(rows) == 1 and not allow_empty:
        raise TrimError(f"{path} holds no readings")

    readings = []
    seen = {}
    for line, row in rows[1:]:
        if len(row) != len(names):
            raise TrimError(f"{path}, line {line}: {len(row)} fields "
                            f"against {len(names)} columns")
        try:
            values = {name: to_number(row[index[name]].strip(), name) for name in COLUMNS}
            code = values["code"]
            if math.isfinite(code) and code == int(code):
                code = int(code)
            reading = Reading(code, values["pad_ua"], values["temp_c"], values["vdd_v"])
            check_reading(reading)
        except TrimError as error:
            raise TrimError(f"{path}, line {line}: {error}") from None
        if code in seen:
            raise TrimError(f"{path}, line {line}: duplicate code {code}, "
                            f"first read on line {seen[code]}")
        seen[code] = line
        readings.append(reading)
    return readings


# ----------------------------------------------------------------------
# Picking the code
# ----------------------------------------------------------------------
def law_pick(reset_ua):
    """Code nearest the target from the reset reading, and the step in uA."""
    core_ua = reset_ua * LAW_DIVISOR / (LAW_OFFSET + RESET_CODE)
    step_ua = core_ua / LAW_DIVISOR
    ideal = TARGET_UA / step_ua - LAW_OFFSET
    if not (CODES[0] - 0.5 <= ideal <= CODES[-1] + 0.5):
        raise TrimError(f"out of trim range: {reset_ua:.4g} uA at the reset code "
                        f"asks for code {ideal:.1f}")
    code = min(max(math.ceil(ideal - 0.5), CODES[0]), CODES[-1])
    return code, step_ua


def confirm(code, pad_ua, step_ua):
    """Raise when a reading is too far off the target to trust the law."""
    if not within(abs(pad_ua - TARGET_UA), MOST_STEPS_OFF * step_ua):
        raise TrimError(
            f"pad reads {pad_ua:.4g} uA at code {code}, more than {MOST_STEPS_OFF} steps "
            f"of {step_ua:.4g} uA from {TARGET_UA:g} uA, which disagrees with the trim law")


def neighbour(code, pad_ua, step_ua):
    """Code to read next after the picked one, or None when it stands."""
    if within(abs(pad_ua - TARGET_UA), step_ua / 2):
        return None
    other = code + 1 if pad_ua < TARGET_UA else code - 1
    return other if other in CODES else None


def walk(table):
    """Codes the procedure asks for, in order, up to the first one not in
    the table, and the pick once the table settles it (else None)."""
    asked = [RESET_CODE]
    if RESET_CODE not in table:
        return asked, None

    code, step_ua = law_pick(table[RESET_CODE])
    if code != RESET_CODE:
        asked.append(code)
        if code not in table:
            return asked, None
    confirm(code, table[code], step_ua)

    other = neighbour(code, table[code], step_ua)
    if other is None:
        return asked, code
    if other != RESET_CODE:
        asked.append(other)
        if other not in table:
            return asked, None
    confirm(other, table[other], step_ua)

    # nearer reading wins, ties go to the lower code
    low, high = sorted((code, other))
    low_off = abs(table[low] - TARGET_UA)
    high_off = abs(table[high] - TARGET_UA)
    return asked, low if within(low_off, high_off) else high


def code_list(codes):
    """Codes as text, runs of three or more as first..last."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    parts = []
    for run in runs:
        if len(run) >= 3:
            parts.append(f"{run[0]}..{run[-1]}")
        else:
            parts.extend(str(code) for code in run)
    return ("code " if len(codes) == 1 else "codes ") + ", ".join(parts)


def progress(readings):
    """Code to read next and the pick, one of them None.

    Readings that the procedure does not ask for are refused, since a pick
    among them would not be the confirmed one."""
    table = by_code(readings)
    asked, pick = walk(table)
    missing = None if pick is not None else asked[-1]
    stray = set(table) - set(asked)
    if stray:
        fault = f"{code_list(stray)} not asked for by the procedure"
        if missing is not None:
            fault = f"log incomplete: code {missing} not read, and {fault}"
        raise TrimError(fault)
    return missing, pick


def next_code(readings):
    """Code the tester should read next, or None once the pick is settled."""
    return progress(readings)[0]


def pick_code(readings):
    """Trim code from exactly the readings that the procedure asks for."""
    missing, pick = progress(readings)
    if missing is not None:
        raise TrimError(f"log incomplete: code {missing} not read")
    return pick


def run_procedure(read_pad, temp_c=TEST_TEMP_C, vdd_v=TEST_VDD_V):
    """Read the pad as next_code asks and return (code, readings)."""
    readings = []
    while (code := next_code(readings)) is not None:
        if len(readings) == MOST_READINGS:
            raise TrimError(f"no pick after {MOST_READINGS} readings")
        readings.append(Reading(code, float(read_pad(code)), temp_c, vdd_v))
    return pick_code(readings), readings


# ----------------------------------------------------------------------
# Tester log to code
# ----------------------------------------------------------------------
def units_hint(readings):
    if readings and all(reading.pad_ua < AMPERES_BELOW_UA for reading in readings):
        return "; pad_ua is in microamperes, and these readings look like amperes"
    return ""


def from_log(path, step, allow_empty=False):
    """step applied to the readings of a log, its faults naming the log."""
    readings = read_log(path, allow_empty)
    try:
        return step(readings)
    except TrimError as error:
        raise TrimError(f"{path}: {error}{units_hint(readings)}") from None


def pick_from_log(path):
    """Trim code from a complete tester log."""
    return from_log(path, pick_code)


def next_from_log(path):
    """Code to read next and the pick from a log taken so far."""
    return from_log(path, progress, allow_empty=True)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
LOG_FORMAT = f"""\
tester log:
  A CSV file with one reading a row under a header naming these columns.
  The columns and the rows may come in any order, and each code once.

  code    trim code read, an integer {CODES[0]}..{CODES[-1]}
  pad_ua  pad current in microamperes (uA), positive
  temp_c  die temperature in degrees C, {TEST_TEMP_C:g} +/- {TEMP_TOLERANCE_C:g} C
  vdd_v   supply in volts, {TEST_VDD_V:.2f} +/- {VDD_TOLERANCE_V:.3f} V

  The log holds exactly the readings that the procedure asks for: the
  reset code {RESET_CODE}, the code that the trim law picks from it, and the
  neighbour toward {TARGET_UA:g} uA when the picked code reads more than half
  a step off. Any other reading is refused.

output:
  code N          the trim code, from a complete log
  next N          with --next, the code to read next
  done, code N    with --next, once the log is complete

  A refused log exits with status 1 and a message naming the log and
  its fault, on standard error.
"""


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m espyn.trim",
        description="Trim code of one die from its tester log.",
        epilog=LOG_FORMAT,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    result.add_argument("--next", action="store_true",
                        help="print the code to read next while the die is on the socket")
    result.add_argument("log", metavar="LOG", help="tester log, a CSV file")
    return result


def main(arguments):
    options = parser().parse_args(arguments)
    try:
        if options.next:
            missing, pick = next_from_log(options.log)
            line = f"next {missing}" if missing is not None else f"done, code {pick}"
        else:
            line = f"code {pick_from_log(options.log)}"
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
