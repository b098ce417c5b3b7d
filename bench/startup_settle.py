#!/usr/bin/env python3
import math
import os
import re
import sys
from bench.spice import MeasureError

QUANTITIES = ("vmid", "vcm", "buf", "ib_buf", "ib_vcm", "ib_cmp", "iavdd")

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")




def settle_times(text):
    """The settle time of each quantity, in us after the ramp, from the deck's printed lines."""
    values = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    times = {}
    for name in QUANTITIES:
        key = f"settle_{name}_us"
        if key not in values:
            raise MeasureError(f"no value for {key}")
        if not math.isfinite(values[key]):
            raise MeasureError(f"{key} is not finite")
        times[name] = values[key]
    return times


def latest(times):
    """The quantity that settles last and its time."""
    if not times:
        raise MeasureError("no settle times")
    name = max(times, key=lambda k: times[k])
    return name, times[name]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_settle: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(folder, "run.log")) as f:
            name, value = latest(settle_times(f.read()))
    except (OSError, MeasureError) as e:
        print(f"startup_settle: {e}", file=sys.stderr)
        return 1
    print(f"# settles last: {name}")
    print(f"settle_us = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
