"""Measurement code of the trim bench (bench/trim.py): ngspice output parsing, the binary-search bookkeeping of
the comparator threshold, and the step and range statistics of the trim.

Units: volts in, volts out, except where a name ends in _mv. Code k runs 0 (00000) .. 31 (11111); 16 is 10000.
"""
import math
import re

MID = 16           # trim code 10000
NCODES = 32


class MeasureError(Exception):
    """A figure that can't be read or a search that did not bracket its threshold."""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + _NUM + r")(?:\s|$)")
_DEC = re.compile(r"^\s*dec\s+(\d+)\s+(\d+)" + (r"\s+(" + _NUM + r")") * 4 + r"\s*$")


def parse_values(text):
    """name = number lines (ngspice .meas, print and echo) as a dict; later lines win."""
    out = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m:
            v = float(m.group(2))
            if math.isfinite(v):
                out[m.group(1).lower()] = v
    return out


def need(vals, name):
    """A value that must be there."""
    try:
        return vals[name.lower()]
    except KeyError:
        raise MeasureError(f"no value for {name} in the ngspice output") from None


def parse_decisions(text):
    """The comparator decisions that the search deck echoes, one line each:
    dec CODE INDEX A VDIFF COMPB TIME  (A: bottom-plate step in V; VDIFF: v(top) - v(vcm) just before ck
    rises; COMPB: lvldn's output at DVDD level, low when q = 1, read at TIME).
    Returns {code: [(index, a, vdiff, compb, time), ...]} in the order run."""
    out = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("dec "):
            continue
        m = _DEC.match(line)
        if not m:
            raise MeasureError(f"garbled decision line: {line.strip()!r}")
        code, idx = int(m.group(1)), int(m.group(2))
        if not 0 <= code < NCODES:
            raise MeasureError(f"decision for code {code} outside 0..31")
        out.setdefault(code, []).append((idx, float(m.group(3)), float(m.group(4)), float(m.group(5)),
                                         float(m.group(6))))
    return out


def decision(compb, dvdd):
    """q from lvldn's output (compb = not q, at DVDD level); a level between 30% and 70% of DVDD is no decision."""
    if compb < 0.3 * dvdd:
        return 1
    if compb > 0.7 * dvdd:
        return 0
    raise MeasureError(f"comparator output {compb:.4g} V is neither 0 nor 1 at DVDD {dvdd:.3g} V (metastable)")


def threshold(decs, dvdd, tol=0.15e-3):
    """Threshold of one trim code from its decisions [(index, a, vdiff, compb, time), ...]: the midpoint between the
    highest input that gave q = 0 and the lowest that gave q = 1. Returns (threshold, bracket width), in V.
    Fails when the search did not bracket the threshold (all decisions alike), when the bracket is wider than
    tol, or when a q = 0 lies more than tol above a q = 1 (a comparator that is not monotonic)."""
    lo = [d[2] for d in decs if decision(d[3], dvdd) == 0]
    hi = [d[2] for d in decs if decision(d[3], dvdd) == 1]
    if not lo or not hi:
        raise MeasureError("the search did not bracket the threshold (every decision alike)")
    a, b = max(lo), min(hi)
    if b - a > tol:
        raise MeasureError(f"search bracket {1e3 * (b - a):.3f} mV wider than {1e3 * tol:.3f} mV")
    if a - b > tol:
        raise MeasureError(f"q = 0 at {1e3 * a:.3f} mV above q = 1 at {1e3 * b:.3f} mV: not monotonic")
    return 0.5 * (a + b), b - a


def tap_differences(taps):
    """vb - va for every code from the string's taps T0..T32 (va = T(k), vb = T(32 - k))."""
    if len(taps) != NCODES + 1:
        raise MeasureError(f"{len(taps)} taps, expected 33")
    return [taps[NCODES - k] - taps[k] for k in range(NCODES)]


def fit_gain(thr, dif):
    """Least-squares line thr = t0 + g * dif over the searched codes ({code: threshold}); returns (g, t0,
    largest residual). g is the comparator's gain from the trim pair's input (vb - va) to its threshold."""
    codes = sorted(thr)
    if len(codes) < 2:
        raise MeasureError("fewer than two searched codes")
    xs = [dif[k] for k in codes]
    ys = [thr[k] for k in codes]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise MeasureError("searched codes give one trim input only")
    g = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    t0 = my - g * mx
    res = max(abs(y - (t0 + g * x)) for x, y in zip(xs, ys))
    return g, t0, res


def thresholds_all(thr, dif):
    """A threshold for every code: the searched ones as measured, each other code by linear interpolation
    against the trim pair's input dif(k) = vb - va between the nearest searched codes below and above it.
    Codes 00000 and 11111 must be searched (no extrapolation)."""
    for k in (0, MID, NCODES - 1):
        if k not in thr:
            raise MeasureError(f"code {k:05b} was not searched")
    known = sorted(thr)
    out = []
    for k in range(NCODES):
        if k in thr:
            out.append(thr[k])
            continue
        a = max(c for c in known if c < k)
        b = min(c for c in known if c > k)
        if dif[b] == dif[a]:
            raise MeasureError(f"trim input equal at codes {a} and {b}")
        f = (dif[k] - dif[a]) / (dif[b] - dif[a])
        out.append(thr[a] + f * (thr[b] - thr[a]))
    return out


def step_stats(t):
    """Steps t(k+1) - t(k) over the 31 code changes: (largest, its k, smallest, its k). A falling threshold
    shows as a negative smallest step."""
    if len(t) != NCODES:
        raise MeasureError(f"{len(t)} thresholds, expected 32")
    s = [t[k + 1] - t[k] for k in range(NCODES - 1)]
    kmax = max(range(len(s)), key=lambda k: s[k])
    kmin = min(range(len(s)), key=lambda k: s[k])
    return s[kmax], kmax, s[kmin], kmin


def offset_over_range(offset, t):
    """offset / the smaller of the two trim excursions t(11111) - t(10000) and t(10000) - t(00000), signed.
    A non-positive excursion (a trim that runs the wrong way) fails."""
    up = t[NCODES - 1] - t[MID]
    down = t[MID] - t[0]
    r = min(up, down)
    if r <= 0:
        raise MeasureError(f"trim excursion {1e3 * r:.3f} mV is not positive")
    return offset / r
