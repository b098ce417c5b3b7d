"""Measurements of the adc bench: reading ngspice's printed values, code error, cycle counts, supply current.

Code error is (code + 0.5) - vin / LSB, zero at the centre of a code's bin, with LSB = VREF / 1024.
Every function raises MeasureError on a missing or garbled input; nothing is guessed or defaulted.
"""
import math
import re

NBITS = 10


class MeasureError(Exception):
    """A measurement that cannot be made from what the simulation wrote."""


_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_values(text):
    """Return {name: float} from lines 'name = number' that ngspice's print writes.

    A name printed twice with different values is an error (a stale or repeated measure)."""
    vals = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        name, num = m.group(1).lower(), float(m.group(2))
        if not math.isfinite(num):
            raise MeasureError(f"{name} is not finite")
        if name in vals and vals[name] != num:
            raise MeasureError(f"{name} printed twice with different values")
        vals[name] = num
    return vals


def need(vals, name):
    """The value of name, or MeasureError if the simulation did not print it."""
    try:
        return vals[name.lower()]
    except KeyError:
        raise MeasureError(f"missing value {name}") from None


def code_from_bits(levels, high):
    """The code from bit levels [b9, ..., b0] in volts, read against a logic high of `high` volts.

    A level between 20% and 80% of high is neither 0 nor 1 and fails."""
    if len(levels) != NBITS:
        raise MeasureError(f"expected {NBITS} bits, got {len(levels)}")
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
    if not (0 <= code < 2 ** NBITS):
        raise MeasureError(f"code {code} out of range")
    if vref <= 0:
        raise MeasureError("vref must be positive")
    return (code + 0.5) - vin / (vref / 2 ** NBITS)


def worst_abs(errors):
    """The error of largest magnitude, sign kept."""
    if not errors:
        raise MeasureError("no conversions")
    return max(errors, key=abs)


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
