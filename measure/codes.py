# ----------------------------------------------------------------------
# codes.py    ideal codes, code error and controller event records
# ----------------------------------------------------------------------

import math
import re

VREF = 0.9
BITS = 10
LSB = VREF / 2 ** (BITS - 1)

THRESHOLDS_LSB = {"sign": 0.0}
THRESHOLDS_LSB.update({f"+T{j}": 64.0 * j - 32.0 for j in range(1, 8)})
THRESHOLDS_LSB.update({f"-T{j}": -(64.0 * j - 32.0) for j in range(1, 8)})


class CodeError(ValueError):
    pass


# ----------------------------------------------------------------------
# Ideal code
# ----------------------------------------------------------------------

def ideal_code(vin_v, vref=VREF):
    if not math.isfinite(vin_v):
        raise CodeError(f"input is not a number: {vin_v}")
    lsb = vref / 2 ** (BITS - 1)
    code = math.floor(vin_v / lsb) + 2 ** (BITS - 1)
    return min(max(code, 0), 2 ** BITS - 1)


def code_error_lsb(code, vin_v, vref=VREF):
    if code is None or not 0 <= code < 2 ** BITS or int(code) != code:
        raise CodeError(f"not a {BITS}-bit code: {code}")
    return int(code) - ideal_code(vin_v, vref)


def worst_error(errors):
    """The error of largest magnitude, keeping its sign."""
    errors = list(errors)
    if not errors:
        raise CodeError("no codes to judge")
    return max(errors, key=abs)


# Near the sign threshold the SAR's R decision lies at the sign threshold
# too, so these inputs also show whether the flash step has settled at R.
HELD_SIDES_LSB = (("sign", (-4.3, 4.3)), ("+T1", (-4.3, 4.3)), ("-T4", (-4.3, 4.3)),
                  ("+T7", (-4.3, 4.3)), ("sign", (-2.5, 2.5, -3.5, 3.5)))


def held_inputs():
    """Held inputs 4.3 LSB either side of sign, +T1, -T4 and +T7, and 2.5
    and 3.5 LSB either side of the sign threshold."""
    inputs = []
    for name, sides in HELD_SIDES_LSB:
        for side in sides:
            inputs.append((f"{name}{side:+.1f}", (THRESHOLDS_LSB[name] + side) * LSB))
    return inputs


# ----------------------------------------------------------------------
# Redundancy use
# ----------------------------------------------------------------------

def nominal_sar_part(sign, ones):
    if sign and ones == 0:
        return 64, 95
    if not sign and ones == 7:
        return 32, 63
    if not sign and ones == 0:
        return 0, 95
    if sign and ones == 7:
        return 32, 127
    return 32, 95


def split_code(code, sign, ones):
    sar_part = code - 448 * sign - 64 * ones
    if not 0 <= sar_part <= 127:
        raise CodeError(f"code {code} does not fit sign {sign} and {ones} ones")
    return sar_part


def redundancy_used(code, sign, ones):
    low, high = nominal_sar_part(sign, ones)
    sar_part = split_code(code, sign, ones)
    return not low <= sar_part <= high


# ----------------------------------------------------------------------
# Event records (ngspice eprint)
# ----------------------------------------------------------------------

EVENT = re.compile(r"^\s*([0-9.eE+-]+)((?:\s+[01UZ][srzuSRZU]?)+)\s*$")


def parse_eprint(text, nodes):
    """Rows of (time, {node: 0, 1 or None}) from an eprint listing."""
    rows = []
    for line in text.splitlines():
        match = EVENT.match(line)
        if not match:
            continue
        values = match.group(2).split()
        if len(values) != len(nodes):
            raise CodeError(f"eprint row has {len(values)} values for {len(nodes)} nodes")
        state = {}
        for node, value in zip(nodes, values):
            state[node] = {"0": 0, "1": 1}.get(value[0])
        rows.append((float(match.group(1)), state))
    if not rows:
        raise CodeError("no event rows in the eprint listing")
    return rows


def value_at(rows, node, time):
    """The node's value in force at a time (the last event at or before it)."""
    value = None
    for event_time, state in rows:
        if event_time > time:
            break
        value = state[node]
    if value is None:
        raise CodeError(f"{node} unknown at {time:g} s")
    return value


def word_at(rows, bits, time):
    """Unsigned integer of a list of nodes given MSB first."""
    word = 0
    for node in bits:
        word = 2 * word + value_at(rows, node, time)
    return word


def rising_edges(rows, node):
    edges = []
    previous = None
    for time, state in rows:
        value = state[node]
        if previous == 0 and value == 1:
            edges.append(time)
        previous = value
    return edges
