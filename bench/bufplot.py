import argparse
import os
import re
import sys

from bench import bufac

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": (3.3, 27.0), "slow": (2.7, -40.0), "fast": (3.6, 125.0)}
COLOURS = {(2.7, -40.0): "C0", (2.7, 125.0): "C1", (3.6, -40.0): "C2", (3.6, 125.0): "C3", (3.3, 27.0): "C4"}
RUN_NAME = re.compile(r"(tt|slow|fast)(?:_temp_(-?\d+(?:\.\d+)?))?(?:_vdd_(\d+(?:\.\d+)?))?")


def run_conditions(name):
    match = RUN_NAME.fullmatch(name)
    if not match:
        raise ValueError(f"{name}: not a buf_ac run of tt, slow or fast")
    corner, temp, vdd = match.groups()
    own_vdd, own_temp = CORNERS[corner]
    return corner, float(vdd) if vdd else own_vdd, float(temp) if temp else own_temp


def deviation_curve(text):
    mid, base, fine = bufac.parse_points(text)
    reference = next(p["ugf"] for p in base if abs(p["cm"] - mid) < 1e-6)
    points = sorted(base + fine, key=lambda p: p["cm"])
    cm = [p["cm"] for p in points]
    deviation = [100 * (p["ugf"] / reference - 1) for p in points]
    return cm, deviation, [p["pm"] for p in points]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="a buf_ac run's folder, named CORNER[_temp_T][_vdd_V]")
    parser.add_argument("--title", default="buf_ac")
    parser.add_argument("--out", default="doc/img/buf_ugf_pm.png")
    args = parser.parse_args(argv)

    curves = {}
    for folder in args.runs:
        corner, vdd, temp = run_conditions(os.path.basename(os.path.normpath(folder)))
        with open(os.path.join(folder, "run.log")) as f:
            curves.setdefault(corner, {})[(vdd, temp)] = deviation_curve(f.read())

    figure, axes = plt.subplots(2, 3, figsize=(9.6, 5.0), sharex="col", sharey="row", squeeze=False)
    for column, corner in enumerate(CORNERS):
        top, bottom = axes[0][column], axes[1][column]
        for (vdd, temp), (cm, deviation, pm) in sorted(curves.get(corner, {}).items()):
            own = (vdd, temp) == CORNERS[corner]
            label = f"{vdd:g} V, {temp:g} C" + (" (corner)" if own else "")
            width = 1.4 if own else 0.8
            colour = COLOURS.get((vdd, temp), "k")
            top.plot(cm, deviation, color=colour, linewidth=width, label=label)
            bottom.plot(cm, pm, color=colour, linewidth=width, label=label)
        top.set_title(corner, fontsize=9)
        for limit in (-20, 20):
            top.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
        bottom.axhline(55, color="grey", linewidth=0.6, linestyle="--")
        bottom.set_xlabel("input common mode (V)")
        top.legend(fontsize=6)
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("UGF from mid-range (%)")
    axes[1][0].set_ylabel("phase margin (deg)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
