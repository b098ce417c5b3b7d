import math
import re
from bench.spice import MeasureError

BITS = 10




_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_values(text):
    """Return {name: float} from lines 'name = number' that ngspice's print writes.

    A name printed twice with different values is an error (a stale or repeated measure)."""
    values = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        name, num = m.group(1).lower(), float(m.group(2))
        if not math.isfinite(num):
            raise MeasureError(f"{name} is not finite")
        if name in values and values[name] != num:
            raise MeasureError(f"{name} printed twice with different values")
        values[name] = num
    return values


def need(values, name):
    """The value of name, or MeasureError if the simulation did not print it."""
    try:
        return values[name.lower()]
    except KeyError:
        raise MeasureError(f"missing value {name}") from None


def code_from_bits(levels, high):
    """The code from bit levels [b9, ..., b0] in volts, read against a logic high of `high` volts.

    A level between 20% and 80% of high is neither 0 nor 1 and fails."""
    if len(levels) != BITS:
        raise MeasureError(f"expected {BITS} bits, got {len(levels)}")
    code = 0
    for v in levels:
        if v > 0.8 * high:
            b = 1
        elif v < 0.2 * high:
            b = 0
        else:
            raise MeasureError(f"bit level {v} V is neither low nor high")
        code = (code << 1) | b
    return code


def code_error_lsb(code, vin, vref):
    """(code + 0.5) - vin / LSB with LSB = vref / 1024."""
    if not (0 <= code < 2 ** BITS):
        raise MeasureError(f"code {code} out of range")
    if vref <= 0:
        raise MeasureError("vref must be positive")
    return (code + 0.5) - vin / (vref / 2 ** BITS)


def worst_abs(errors):
    """The error of largest magnitude, sign kept."""
    if not errors:
        raise MeasureError("no conversions")
    return max(errors, key=abs)


def largest_abs(errors):
    """The largest magnitude of any error, either sign."""
    return abs(worst_abs(errors))


def slowest(cycles):
    """The most cycles any calibration took."""
    if not cycles:
        raise MeasureError("no calibrations")
    return max(cycles)


def trim_shift(first, second):
    """The trim code found by the second calibration less the first."""
    for code in (first, second):
        if not (0 <= code < 32):
            raise MeasureError(f"trim code {code} out of range")
    return second - first


def excursion_mv(top_over, bottom):
    """How far a node went beyond avdd and below avss, in mV; negative when it stayed inside."""
    for v in (top_over, bottom):
        if not math.isfinite(v) or abs(v) > 10:
            raise MeasureError(f"excursion {v} V is not a voltage near the rails")
    return top_over * 1e3, -bottom * 1e3


def cycles_between(t_from, t_to, period):
    """Whole clock cycles from t_from to t_to, rounded up: an event 0.1 cycle past an edge counts that cycle."""
    if period <= 0:
        raise MeasureError("period must be positive")
    if t_to < t_from:
        raise MeasureError("the end comes before the start")
    return math.ceil((t_to - t_from) / period - 1e-6)


def mean_current_ma(charge_c, t_from, t_to):
    """Mean current in mA from the charge drawn over [t_from, t_to]."""
    if t_to <= t_from:
        raise MeasureError("empty interval")
    return charge_c / (t_to - t_from) * 1e3
