import math
import re
import sys

from bench import postlog
from bench.spice import MeasureError

EDGES = ("up", "down")


def parse_edges(text):
    """One record per zener_edge line: the value before the edge, the highest and lowest after it, the final value."""
    edges = {}
    for line in re.findall(r"^zener_edge\b.*$", text, re.M):
        words = line.split()
        if len(words) != 6 or words[1] not in EDGES:
            raise MeasureError(f"garbled edge line {line!r}")
        try:
            before, high, low, final = (float(w) for w in words[2:])
        except ValueError:
            raise MeasureError(f"not a number in {line!r}")
        if not all(math.isfinite(v) for v in (before, high, low, final)):
            raise MeasureError(f"not a finite number in {line!r}")
        if words[1] in edges:
            raise MeasureError(f"edge {words[1]} printed twice")
        edges[words[1]] = (before, high, low, final)
    missing = [e for e in EDGES if e not in edges]
    if missing:
        raise MeasureError(f"no line for edge {', '.join(missing)}")
    return edges


def overshoot_pct(before, high, low, final):
    """How far the voltage passes its final value, in % of its change; 0 when it does not pass it."""
    change = final - before
    if abs(change) < 1e-6:
        raise MeasureError(f"the zener voltage did not move ({1e3 * change:.4f} mV): the step did not reach it")
    if high < max(before, final) - 1e-9 or low > min(before, final) + 1e-9:
        raise MeasureError("extremes inside the span of the step: the lines do not belong together")
    beyond = high - final if change > 0 else final - low
    return max(0.0, beyond / abs(change) * 100)


def report(text):
    edges = parse_edges(text)
    pct = {name: overshoot_pct(*edges[name]) for name in EDGES}
    lines = [f"zener_step_mv_{name} = {1e3 * (edges[name][3] - edges[name][0]):.6g}" for name in EDGES]
    lines += [f"zener_overshoot_pct_{name} = {pct[name]:.6g}" for name in EDGES]
    lines.append(f"zener_overshoot_pct = {max(pct.values()):.6g}")
    return lines


def main(argv):
    return postlog.run("zenerstep", report, MeasureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
