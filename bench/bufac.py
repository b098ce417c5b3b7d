import cmath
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


# the loop gain's rows: the fine points start here, and the base points add one row at their lowest frequency
BAND_HZ = 1e6
DC_ROW_HZ = 10

# how far the figures from the rows may stand from the deck's own, which picked the fine points' windows
DECK_UGF_REL = 0.02
DECK_PM_DEG = 1.0


def loop_gain(vout, vinn, iinj):
    """Middlebrook's double injection at the break from out to inn: v(out) and v(inn) under a unit voltage in
    series (v(inn) - v(out) = 1), and the current i(vinj) from inn to out through that source under a unit
    current into out."""
    tv = -vout / vinn
    ti = -(1 + iinj) / iinj
    return (tv * ti - 1) / (tv + ti + 2)


def crossing(rows, line):
    """UGF and phase margin from (frequency, loop gain) rows from BAND_HZ up: the first fall through 0 dB,
    magnitude in dB and phase interpolated over log frequency, the phase unwrapped from its first row."""
    band = [(f, t) for f, t in rows if f >= BAND_HZ * (1 - 1e-9)]
    if len(band) < 2:
        raise MeasureError(f"fewer than two loop-gain rows from {BAND_HZ:g} Hz at {line}")
    phases = [math.degrees(cmath.phase(band[0][1]))]
    for _, t in band[1:]:
        step = math.degrees(cmath.phase(t)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    gains = [20 * math.log10(abs(t)) for _, t in band]
    if gains[0] <= 0:
        raise MeasureError(f"loop gain at or below 0 dB at {band[0][0]:g} Hz at {line}")
    for k in range(len(band) - 1):
        if gains[k + 1] < 0:
            x = gains[k] / (gains[k] - gains[k + 1])
            low, high = math.log10(band[k][0]), math.log10(band[k + 1][0])
            ugf = 10 ** (low + x * (high - low))
            return ugf, 180 + phases[k] + x * (phases[k + 1] - phases[k])
    raise MeasureError(f"no unity-gain frequency at {line}")


def gain_rows(text):
    """The loop gain's rows of each CM point, keyed by CM rounded to a microvolt."""
    rows = {}
    for line in re.findall(r"^buf_ac_gain\b.*$", text, re.M):
        words = line.split()
        if len(words) != 9:
            raise MeasureError(f"garbled loop-gain line {line!r}")
        cm, f, *parts = (number(w, line) for w in words[1:])
        vout, vinn, iinj = (complex(parts[i], parts[i + 1]) for i in (0, 2, 4))
        if vinn == 0 or iinj == 0:
            raise MeasureError(f"a zero response in {line!r}")
        t = loop_gain(vout, vinn, iinj)
        if t == 0 or not cmath.isfinite(t):
            raise MeasureError(f"no finite loop gain from {line!r}")
        point = rows.setdefault(round(cm, 6), [])
        if point and f <= point[-1][0]:
            raise MeasureError(f"frequencies out of order at {line!r}")
        point.append((f, t))
    return rows


def point_figures(rows, cm, deck_ugf, deck_pm, line):
    ugf, pm = crossing(rows, line)
    if abs(ugf / deck_ugf - 1) > DECK_UGF_REL or abs(pm - deck_pm) > DECK_PM_DEG:
        raise MeasureError(f"UGF {ugf:.5g} Hz and phase margin {pm:.4g} deg against the deck's "
                           f"{deck_ugf:.5g} Hz and {deck_pm:.4g} deg at {line!r}")
    return ugf, pm


def parse_points(text):
    """The mid-range CM, one record per buf_ac_point line (the base points) and one per buf_ac_fine line (the
    10 mV points between them, UGF and phase margin only), each from its buf_ac_gain rows."""
    mids = re.findall(r"^buf_ac_mid_v (\S+)\s*$", text, re.M)
    if len(mids) != 1:
        raise MeasureError(f"{len(mids)} buf_ac_mid_v lines, one expected")
    mid = number(mids[0], "buf_ac_mid_v")
    rows = gain_rows(text)
    used = set()

    def rows_of(cm, line):
        key = round(cm, 6)
        if key not in rows:
            raise MeasureError(f"no loop-gain rows for {line!r}")
        if key in used:
            raise MeasureError("a CM point repeats")
        used.add(key)
        return rows[key]

    base = []
    for line in re.findall(r"^buf_ac_point\b.*$", text, re.M):
        words = line.split()
        if len(words) != 9:
            raise MeasureError(f"garbled point line {line!r}")
        cm, deck_ugf, deck_pm, a2, iqp, iqn = (number(w, line) for w in words[1:7])
        own = rows_of(cm, line)
        if own[0][0] > DC_ROW_HZ:
            raise MeasureError(f"no loop-gain row at or below {DC_ROW_HZ} Hz for {line!r}")
        ugf, pm = point_figures(own, cm, deck_ugf, deck_pm, line)
        base.append(dict(cm=cm, ugf=ugf, pm=pm, dc_gain=20 * math.log10(abs(own[0][1])), a2=a2, iqp=iqp,
                         iqn=iqn, plots=words[7:9]))
    if len(base) < 3:
        raise MeasureError(f"{len(base)} points, at least 3 expected")

    fine = []
    for line in re.findall(r"^buf_ac_fine\b.*$", text, re.M):
        words = line.split()
        if len(words) != 6:
            raise MeasureError(f"garbled fine point line {line!r}")
        cm, deck_ugf, deck_pm = (number(w, line) for w in words[1:4])
        ugf, pm = point_figures(rows_of(cm, line), cm, deck_ugf, deck_pm, line)
        fine.append(dict(cm=cm, ugf=ugf, pm=pm, plots=words[4:6]))

    if set(rows) != used:
        raise MeasureError("loop-gain rows without their point line")
    plots = [name for p in base + fine for name in p["plots"]]
    if len(set(plots)) != len(plots):
        raise MeasureError("an AC analysis did not run: a plot name repeats, so a point holds the last one's data")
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
