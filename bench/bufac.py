import math
import re
import sys

from bench import postlog
from bench.spice import MeasureError

DC_GAIN_TOP_V = 2.4


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"not a number in {line!r}")
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number in {line!r}")
    return value


def parse_points(text):
    """The mid-range CM and one record per buf_ac_point line."""
    mids = re.findall(r"^buf_ac_mid_v (\S+)\s*$", text, re.M)
    if len(mids) != 1:
        raise MeasureError(f"{len(mids)} buf_ac_mid_v lines, one expected")
    mid = number(mids[0], "buf_ac_mid_v")
    points = []
    for line in re.findall(r"^buf_ac_point\b.*$", text, re.M):
        words = line.split()
        if len(words) != 9:
            raise MeasureError(f"garbled point line {line!r}")
        cm, ugf, pm, dcg, a2, iqp, iqn = (number(w, line) for w in words[1:8])
        if ugf <= 0:
            raise MeasureError(f"no unity-gain frequency in {line!r}")
        points.append(dict(cm=cm, ugf=ugf, pm=pm, dc_gain=dcg, a2=a2, iqp=iqp, iqn=iqn, plot=words[8]))
    if len(points) < 3:
        raise MeasureError(f"{len(points)} points, at least 3 expected")
    plots = [p["plot"] for p in points]
    if len(set(plots)) != len(plots):
        raise MeasureError("an AC analysis did not run: a plot name repeats, so a point holds the last one's data")
    cms = [round(p["cm"], 6) for p in points]
    if len(set(cms)) != len(cms):
        raise MeasureError("a CM point repeats")
    if cms.count(round(mid, 6)) != 1:
        raise MeasureError(f"the mid-range point {mid} V is not among the points")
    return mid, points


def figures(mid, points):
    """The bench's figures: the UGF spread about the mid-range point, the worst phase margin and DC gain, and more."""
    ref = next(p for p in points if abs(p["cm"] - mid) < 1e-6)["ugf"]
    dev = max(points, key=lambda p: abs(p["ugf"] / ref - 1))
    pm = min(points, key=lambda p: p["pm"])
    inside = [p for p in points if p["cm"] <= DC_GAIN_TOP_V + 1e-6]
    if not inside:
        raise MeasureError(f"no point at or below {DC_GAIN_TOP_V} V for the DC gain")
    dcg = min(inside, key=lambda p: p["dc_gain"])
    low = min(points, key=lambda p: p["cm"])
    high = max(points, key=lambda p: p["cm"])
    iq = [p["iqp"] for p in points]
    tau = [1e9 / (2 * math.pi * p["ugf"]) for p in points]
    return {
        "ugf_mid_mhz": ref / 1e6,
        "ugf_dev_pct": abs(dev["ugf"] / ref - 1) * 100,
        "ugf_dev_cm_v": dev["cm"],
        "ugf_min_mhz": min(p["ugf"] for p in points) / 1e6,
        "ugf_max_mhz": max(p["ugf"] for p in points) / 1e6,
        "pm_deg": pm["pm"],
        "pm_cm_v": pm["cm"],
        "dc_gain_db_min": dcg["dc_gain"],
        "dc_gain_cm_v": dcg["cm"],
        "a2_low_db": low["a2"],
        "a2_high_db": high["a2"],
        "tau_min_ns": min(tau),
        "tau_max_ns": max(tau),
        "iq_min_ua": min(iq),
        "iq_max_ua": max(iq),
    }


def tag(cm):
    whole = int(math.floor(cm + 1e-6))
    return f"{whole}v{int(round(10 * (cm - whole)))}"


def report(text):
    mid, points = parse_points(text)
    lines = []
    for p in sorted(points, key=lambda p: p["cm"]):
        t = tag(p["cm"])
        lines += [f"ugf_mhz_{t} = {p['ugf'] / 1e6:.4g}", f"pm_deg_{t} = {p['pm']:.4g}",
                  f"dc_gain_db_{t} = {p['dc_gain']:.4g}", f"iq_ua_{t} = {p['iqp']:.4g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures(mid, points).items()]
    return lines


def main(argv):
    return postlog.run("bufac", report, MeasureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
