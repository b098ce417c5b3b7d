#!/usr/bin/env python3
import math
import os
import re
import signal
import subprocess
import sys
import time
from bench.spice import MeasureError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ("slow", "fast")
ROUTE_LOG = os.path.join("logs", "ihp-sg13g2", "sar_seq", "base", "5_2_route.log")
FINAL_DEF = os.path.join("results", "ihp-sg13g2", "sar_seq", "base", "6_final.def")

# The flow takes about a minute on two threads: ten minutes means it is stuck.
TIME_LIMIT_S = 600

_CORNER = re.compile(r"^corner (\S+) (.+)$")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
_ROUTED = "[INFO DRT-0198] Complete detail routing."




def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"the {corner} report is empty")
    match = _CORNER.match(lines[0])
    if not match:
        raise MeasureError(f"the {corner} report does not begin with its corner")
    if match.group(1) != corner:
        raise MeasureError(f"the {corner} report is for corner {match.group(1)}")
    if any(corner not in liberty for liberty in match.group(2).split()):
        raise MeasureError(f"the {corner} report was timed with {match.group(2)}")
    slacks = {}
    for line in lines[1:]:
        match = _SLACK.match(line)
        if not match:
            continue
        kind = match.group(1)
        if kind in slacks:
            raise MeasureError(f"the {corner} report gives two worst {kind} slacks")
        slacks[kind] = number(match.group(2), f"the {corner} worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"the {corner} report gives no worst {kind} slack")
    return slacks["max"], slacks["min"]


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = []
    for line in text.splitlines():
        match = _VIOLATIONS.match(line.strip())
        if match:
            value = number(match.group(1), "the violation count")
            if value < 0 or value != int(value):
                raise MeasureError(f"the violation count is not a count: {match.group(1)}")
            counts.append(int(value))
    if not counts:
        raise MeasureError("the route log gives no violation count")
    if not any(line.strip() == _ROUTED for line in text.splitlines()):
        raise MeasureError("the route log does not end detailed routing")
    return counts[-1]


def die_area_um2(text):
    """The routed block's die area from its DEF: one DIEAREA rectangle in the DEF's own distance units."""
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;$", text, re.M)
    boxes = re.findall(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", text, re.M)
    if len(units) != 1 or len(boxes) != 1:
        raise MeasureError(f"{len(units)} UNITS and {len(boxes)} DIEAREA lines in the DEF, one of each expected")
    scale = int(units[0])
    left, bottom, right, top = (int(v) for v in boxes[0])
    if scale <= 0 or right <= left or top <= bottom:
        raise MeasureError("the DEF's die area is empty")
    return (right - left) * (top - bottom) / scale ** 2


def worst(values):
    """The corner with the least slack, and that slack."""
    if not values:
        raise MeasureError("no corner to compare")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def run_flow(out, log):
    """flow/run.sh into out, stopped with its children once the time limit is reached."""
    with open(log, "w") as f:
        process = subprocess.Popen([os.path.join(ROOT, "flow", "run.sh"), out], cwd=ROOT, stdout=f,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"the flow took longer than {TIME_LIMIT_S} s")
    if status != 0:
        raise MeasureError(f"the flow failed with status {status}")


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("seqflow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    out = os.path.join(folder, "flow")
    log = os.path.join(folder, "flow.log")
    start = time.monotonic()
    try:
        run_flow(out, log)
        setup, hold = {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner] = corner_slacks(read(os.path.join(out, "timing", f"{corner}.rpt")),
                                                        corner)
        violations = route_violations(read(os.path.join(out, ROUTE_LOG)))
        area = die_area_um2(read(os.path.join(out, FINAL_DEF)))
        setup_corner, setup_worst = worst(setup)
        hold_corner, hold_worst = worst(hold)
    except MeasureError as e:
        print(f"seqflow: {e}; see {log}", file=sys.stderr)
        return 1
    print(f"# flow and timing took {time.monotonic() - start:.0f} s")
    print(f"# least setup slack at {setup_corner}, least hold slack at {hold_corner}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4g}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4g}")
    print(f"setup_slack_ns = {setup_worst:.4g}")
    print(f"hold_slack_ns = {hold_worst:.4g}")
    print(f"route_violations = {violations}")
    print(f"die_area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
