import math
import re
import sys

from bench import postlog
from bench.spice import MeasureError

STEP_V = 0.02
BLOCKS = 6
DIRECTIONS = ("up", "down")


def numbers(words, line):
    try:
        values = [float(w) for w in words]
    except ValueError:
        raise MeasureError(f"not a number in {line!r}")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"not a finite number in {line!r}")
    return values


def parse(text):
    """Small-step edges as {(block, direction): (final, extreme)} and vcm edges as {direction: (final, high, low,
    time of high, time of low)}."""
    edges, vcm = {}, {}
    for line in re.findall(r"^buf_step_edge\b.*$", text, re.M):
        words = line.split()
        if len(words) != 5 or not words[1].isdigit() or words[2] not in DIRECTIONS:
            raise MeasureError(f"garbled edge line {line!r}")
        key = (int(words[1]), words[2])
        if key in edges:
            raise MeasureError(f"edge {key} printed twice")
        edges[key] = tuple(numbers(words[3:], line))
    for line in re.findall(r"^buf_step_vcm\b.*$", text, re.M):
        words = line.split()
        if len(words) != 7 or words[1] not in DIRECTIONS:
            raise MeasureError(f"garbled vcm line {line!r}")
        if words[1] in vcm:
            raise MeasureError(f"vcm edge {words[1]} printed twice")
        vcm[words[1]] = tuple(numbers(words[2:], line))
    missing = [(b, d) for b in range(BLOCKS) for d in DIRECTIONS if (b, d) not in edges]
    if missing or len(edges) != BLOCKS * len(DIRECTIONS):
        raise MeasureError(f"small-step edges missing or extra: {missing}")
    if sorted(vcm) != sorted(DIRECTIONS):
        raise MeasureError("a vcm edge is missing")
    return edges, vcm


def step_overshoot_pct(direction, final, extreme):
    """How far v(out) passes its final value after a 20 mV step, in % of the step; never below 0."""
    beyond = extreme - final if direction == "up" else final - extreme
    return max(0.0, beyond / STEP_V * 100)


def vcm_overshoot_pct(final, high, low, t_high, t_low):
    """vcm's swing back past its final value after its first peak, in % of that peak's excursion; 0 when it does
    not cross back. The first peak is the larger excursion; the opposite extreme counts only if it comes later."""
    above, below = high - final, final - low
    if above < 0 or below < 0:
        raise MeasureError("vcm's extremes do not bracket its final value")
    if above > below:
        return below / above * 100 if t_low > t_high else 0.0
    if below == 0:
        return 0.0
    return above / below * 100 if t_high > t_low else 0.0


def report(text):
    edges, vcm = parse(text)
    lines, worst = [], 0.0
    for block in range(BLOCKS):
        for direction in DIRECTIONS:
            pct = step_overshoot_pct(direction, *edges[(block, direction)])
            worst = max(worst, pct)
            lines.append(f"overshoot_{direction}_pct_{block} = {pct:.6g}")
    lines.append(f"overshoot_pct = {worst:.6g}")
    vworst = 0.0
    for direction in DIRECTIONS:
        final, high, low, _, _ = vcm[direction]
        pct = vcm_overshoot_pct(*vcm[direction])
        vworst = max(vworst, pct)
        lines.append(f"vcm_kick_{direction}_mv = {1e3 * max(high - final, final - low):.6g}")
        lines.append(f"vcm_overshoot_{direction}_pct = {pct:.6g}")
    lines.append(f"vcm_overshoot_pct = {vworst:.6g}")
    return lines


def main(argv):
    return postlog.run("bufstep", report, MeasureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
