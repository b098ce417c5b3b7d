import argparse
import sys

from bench import bufac

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="CORNER=run.log of a buf_ac run")
    parser.add_argument("--title", default="buf_ac")
    parser.add_argument("--out", default="doc/img/buf_ugf_pm.png")
    args = parser.parse_args(argv)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for item in args.logs:
        corner, _, path = item.partition("=")
        if not path:
            parser.error(f"{item}: CORNER=PATH expected")
        with open(path) as f:
            _, base, fine = bufac.parse_points(f.read())
        points = sorted(base + fine, key=lambda p: p["cm"])
        cm = [p["cm"] for p in points]
        top.plot(cm, [p["ugf"] / 1e6 for p in points], marker=".", linewidth=0.8, label=corner)
        bottom.plot(cm, [p["pm"] for p in points], marker=".", linewidth=0.8, label=corner)
    top.set_ylabel("UGF (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input common mode (V)")
    bottom.axhline(55, color="grey", linewidth=0.6, linestyle="--")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
