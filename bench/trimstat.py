import math
import re
from bench.spice import MeasureError

MID = 16
CODES = 32
STATES = (1, 0)        # cal = 1 while calibrating, 0 in conversion




NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")(?:\s|$)")
DECISION_LINE = re.compile(r"^\s*dec\s+(\d+)\s+(\d+)\s+(\d+)" + (r"\s+(" + NUMBER + r")") * 4 + r"\s*$")
MUX_LINE = re.compile(r"^\s*mux\s+(\d+)\s+(\d+)" + (r"\s+(" + NUMBER + r")") * 3 + r"\s*$")


def parse_values(text):
    """name = number lines (ngspice .meas, print and echo); later lines win."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                values[match.group(1).lower()] = value
    return values


def need(values, name):
    try:
        return values[name.lower()]
    except KeyError:
        raise MeasureError(f"no value for {name} in the ngspice output") from None


def check_code(code, cal):
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} outside 0..31")
    if cal not in STATES:
        raise MeasureError(f"cal state {cal} is neither 0 nor 1")


def parse_decisions(text):
    """Decision lines `dec CODE CAL INDEX A VDIFF COMPB TIME`, as {(code, cal): [(index, a, vdiff, compb, time)]}.

    A is the bottom-plate step, VDIFF is v(top) - v(vcm) just before ck rises, COMPB is lvldn's output (low when
    q = 1) read at TIME."""
    decisions = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("dec "):
            continue
        match = DECISION_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled decision line: {line.strip()!r}")
        code, cal, index = (int(match.group(k)) for k in (1, 2, 3))
        check_code(code, cal)
        decisions.setdefault((code, cal), []).append((index,) + tuple(float(match.group(k)) for k in (4, 5, 6, 7)))
    return decisions


def parse_mux(text):
    """Operating-point lines `mux CAL CODE VA VB DIFF`, as {(code, cal): (va, vb, diff)}, DIFF the preamplifier's
    output v(dm) - v(dp); every code in both states must be there."""
    reads = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("mux "):
            continue
        match = MUX_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled mux line: {line.strip()!r}")
        cal, code = int(match.group(1)), int(match.group(2))
        check_code(code, cal)
        reads[(code, cal)] = tuple(float(match.group(k)) for k in (3, 4, 5))
    missing = [key for key in ((k, c) for c in STATES for k in range(CODES)) if key not in reads]
    if missing:
        raise MeasureError(f"{len(missing)} mux reads missing, the first code {missing[0][0]:05b} cal {missing[0][1]}")
    return reads


def trim_inputs(taps, reads):
    """vb - va of every code and state, as read through the multiplexers, after checking that each tree selected
    its tap: va = T(k) while calibrating, T(k + 1) in conversion, vb = T(32 - k). A read off by more than a
    quarter of a segment is a decode fault."""
    if len(taps) != CODES + 1:
        raise MeasureError(f"{len(taps)} taps, expected 33")
    segment = (taps[0] - taps[CODES]) / CODES
    if segment <= 0:
        raise MeasureError("the string's taps do not fall from T0 to T32")
    inputs = {}
    for (code, cal), (va, vb, _) in sorted(reads.items()):
        for name, got, tap in (("va", va, code + 1 - cal), ("vb", vb, CODES - code)):
            if abs(got - taps[tap]) > 0.25 * segment:
                nearest = min(range(CODES + 1), key=lambda j: abs(got - taps[j]))
                raise MeasureError(f"code {code:05b} cal {cal}: {name} reads tap {nearest}, expected tap {tap}")
        inputs[(code, cal)] = vb - va
    return inputs


def decision(compb, dvdd):
    """q from lvldn's output (compb = not q, at DVDD level); between 30 % and 70 % of DVDD is no decision."""
    if compb < 0.3 * dvdd:
        return 1
    if compb > 0.7 * dvdd:
        return 0
    raise MeasureError(f"comparator output {compb:.4g} V is neither 0 nor 1 at DVDD {dvdd:.3g} V (metastable)")


def threshold(decisions, dvdd, tol=0.15e-3):
    """The midpoint between the highest input that gave q = 0 and the lowest that gave q = 1, and the bracket's
    width. Fails when every decision was alike, when the bracket is wider than tol, or when a q = 0 lies more
    than tol above a q = 1 (a comparator that is not monotonic)."""
    low = [d[2] for d in decisions if decision(d[3], dvdd) == 0]
    high = [d[2] for d in decisions if decision(d[3], dvdd) == 1]
    if not low or not high:
        raise MeasureError("the search did not bracket the threshold (every decision alike)")
    a, b = max(low), min(high)
    if b - a > tol:
        raise MeasureError(f"search bracket {1e3 * (b - a):.3f} mV wider than {1e3 * tol:.3f} mV")
    if a - b > tol:
        raise MeasureError(f"q = 0 at {1e3 * a:.3f} mV above q = 1 at {1e3 * b:.3f} mV: not monotonic")
    return 0.5 * (a + b), b - a


def fit_line(xs, ys):
    """Least-squares y = y0 + slope x; returns (slope, y0, largest residual)."""
    n = len(xs)
    if n < 2 or n != len(ys):
        raise MeasureError("a line needs two points or more")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise MeasureError("every point has the same abscissa")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    y0 = my - slope * mx
    return slope, y0, max(abs(y - (y0 + slope * x)) for x, y in zip(xs, ys))


def preamp_gains(points, step, reads, inputs):
    """The top plate's attenuation and the preamplifier's gains. points = (vd_a, d_a, vd_b, d_b): v(top) - v(vcm)
    and v(dm) - v(dp) before and after a bottom-plate step, before any ck. The main pair's gain is d falling
    with vd; the trim pair's is d against vb - va over the operating-point sweep, whose largest residual, divided
    by the main gain, is how far the trim departs from a line at the comparator's input."""
    vd_a, d_a, vd_b, d_b = points
    attenuation = (vd_b - vd_a) / step
    if not 0.8 < attenuation <= 1.0:
        raise MeasureError(f"attenuation {attenuation:.4f} is not a capacitive divider's")
    main = (d_a - d_b) / (vd_b - vd_a)
    keys = sorted(reads)
    trim, _, residual = fit_line([inputs[k] for k in keys], [reads[k][2] for k in keys])
    if main <= 0 or trim <= 0:
        raise MeasureError(f"preamplifier gains {main:.3g} (main) and {trim:.3g} (trim) must both be positive")
    return {"attenuation": attenuation, "main": main, "trim_gain": trim / main, "residual": residual / main}


def trim_gain(thresholds, inputs):
    """The comparator's gain g from the trim pair's input (vb - va) to its threshold: a line through the searched
    thresholds {(code, cal): threshold}; returns (g, largest residual)."""
    keys = sorted(thresholds)
    g, _, residual = fit_line([inputs[k] for k in keys], [thresholds[k] for k in keys])
    if g <= 0:
        raise MeasureError(f"trim gain {g:.4g}: the threshold does not rise with the code")
    return g, residual


def thresholds_all(anchor, g, inputs, cal):
    """Every code's threshold in one state, from the threshold at 10000 while calibrating and the gain g."""
    base = inputs[(MID, 1)]
    return [anchor + g * (inputs[(k, cal)] - base) for k in range(CODES)]


def step_stats(t):
    """Steps t(k + 1) - t(k) over the 31 code changes: (largest, its k, smallest, its k). A falling threshold
    shows as a negative smallest step."""
    if len(t) != CODES:
        raise MeasureError(f"{len(t)} thresholds, expected 32")
    steps = [t[k + 1] - t[k] for k in range(CODES - 1)]
    kmax = max(range(len(steps)), key=lambda k: steps[k])
    kmin = min(range(len(steps)), key=lambda k: steps[k])
    return steps[kmax], kmax, steps[kmin], kmin


def excursions(anchor, conversion):
    """How far the conversion thresholds reach above and below the threshold at 10000 while calibrating (where
    va = vb: no trim); a trim that runs the wrong way fails."""
    up = conversion[CODES - 1] - anchor
    down = anchor - conversion[0]
    if min(up, down) <= 0:
        raise MeasureError(f"trim excursion {1e3 * min(up, down):.3f} mV is not positive")
    return up, down


def calibrate(offset, calibration):
    """The sequencer's search: five decisions from 10000, each keeping its trial bit when the offset is above the
    threshold at the trial code; returns the code found."""
    code, trial = 0, MID
    while trial:
        if offset > calibration[code | trial]:
            code |= trial
        trial >>= 1
    return code
