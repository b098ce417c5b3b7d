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


def unity_gain(ugf, line):
    if ugf <= 0:
        raise MeasureError(f"no unity-gain frequency in {line!r}")
    return ugf


def parse_points(text):
    """The mid-range CM, one record per buf_ac_point line (the base points) and one per buf_ac_fine line (the
    10 mV points between them, UGF and phase margin only)."""
    mids = re.findall(r"^buf_ac_mid_v (\S+)\s*$", text, re.M)
    if len(mids) != 1:
        raise MeasureError(f"{len(mids)} buf_ac_mid_v lines, one expected")
    mid = number(mids[0], "buf_ac_mid_v")

    base = []
    for line in re.findall(r"^buf_ac_point\b.*$", text, re.M):
        words = line.split()
        if len(words) != 9:
            raise MeasureError(f"garbled point line {line!r}")
        cm, ugf, pm, dcg, a2, iqp, iqn = (number(w, line) for w in words[1:8])
        base.append(dict(cm=cm, ugf=unity_gain(ugf, line), pm=pm, dc_gain=dcg, a2=a2, iqp=iqp, iqn=iqn,
                         plot=words[8]))
    if len(base) < 3:
        raise MeasureError(f"{len(base)} points, at least 3 expected")

    fine = []
    for line in re.findall(r"^buf_ac_fine\b.*$", text, re.M):
        words = line.split()
        if len(words) != 5:
            raise MeasureError(f"garbled fine point line {line!r}")
        cm, ugf, pm = (number(w, line) for w in words[1:4])
        fine.append(dict(cm=cm, ugf=unity_gain(ugf, line), pm=pm, plot=words[4]))

    every = base + fine
    plots = [p["plot"] for p in every]
    if len(set(plots)) != len(plots):
        raise MeasureError("an AC analysis did not run: a plot name repeats, so a point holds the last one's data")
    cms = [round(p["cm"], 6) for p in every]
    if len(set(cms)) != len(cms):
        raise MeasureError("a CM point repeats")
    if [round(p["cm"], 6) for p in base].count(round(mid, 6)) != 1:
        raise MeasureError(f"the mid-range point {mid} V is not among the base points")
    low = min(p["cm"] for p in base)
    high = max(p["cm"] for p in base)
    for p in fine:
        if not low < p["cm"] < high:
            raise MeasureError(f"fine point {p['cm']} V outside the base points' {low}..{high} V")
    return mid, base, fine


def figures(mid, base, fine):
    """The bench's figures: the UGF spread about the mid-range point and the least phase margin over every point,
    the DC gain and the rest over the base points."""
    ref = next(p for p in base if abs(p["cm"] - mid) < 1e-6)["ugf"]
    every = base + fine
    dev = max(every, key=lambda p: abs(p["ugf"] / ref - 1))
    pm = min(every, key=lambda p: p["pm"])
    inside = [p for p in base if p["cm"] <= DC_GAIN_TOP_V + 1e-6]
    if not inside:
        raise MeasureError(f"no point at or below {DC_GAIN_TOP_V} V for the DC gain")
    dcg = min(inside, key=lambda p: p["dc_gain"])
    low = min(base, key=lambda p: p["cm"])
    high = max(base, key=lambda p: p["cm"])
    iq = [p["iqp"] for p in base]
    tau = [1e9 / (2 * math.pi * p["ugf"]) for p in base]
    return {
        "ugf_mid_mhz": ref / 1e6,
        "ugf_dev_pct": abs(dev["ugf"] / ref - 1) * 100,
        "ugf_dev_cm_v": dev["cm"],
        "ugf_min_mhz": min(p["ugf"] for p in base) / 1e6,
        "ugf_max_mhz": max(p["ugf"] for p in base) / 1e6,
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
        "fine_points": len(fine),
    }


def tag(cm):
    whole = int(math.floor(cm + 1e-6))
    return f"{whole}v{int(round(10 * (cm - whole)))}"


def report(text):
    mid, base, fine = parse_points(text)
    lines = []
    tags = set()
    for p in sorted(base, key=lambda p: p["cm"]):
        t = tag(p["cm"])
        if t in tags:
            raise MeasureError(f"base point {p['cm']} V has the name {t} of another")
        tags.add(t)
        lines += [f"ugf_mhz_{t} = {p['ugf'] / 1e6:.4g}", f"pm_deg_{t} = {p['pm']:.4g}",
                  f"dc_gain_db_{t} = {p['dc_gain']:.4g}", f"iq_ua_{t} = {p['iqp']:.4g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures(mid, base, fine).items()]
    return lines


def main(argv):
    return postlog.run("bufac", report, MeasureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
