import argparse
import json
import math
import os
import sys

import numpy as np

from model import sar10

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def linearity(converter, title, path):
    inl, dnl = converter.linearity()
    codes = np.arange(1, sar10.CODES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    top.plot(codes[:-1], dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def spectrum(converter, title, path):
    codes, _ = converter.sine()
    result = sar10.spectrum(codes)
    x = codes - codes.mean()
    power = np.abs(np.fft.rfft(x)) ** 2
    power[0] = 0.0
    full_scale = (sar10.CODES / 2) ** 2 * (len(x) / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(len(power)) * sar10.SAMPLE_RATE / len(x) / 1e3
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency[1:], level[1:], linewidth=0.5)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{title}: SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return result


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="params.json of a model run")
    parser.add_argument("--title", default="model")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    with open(args.params) as f:
        params = json.load(f)
    converter = sar10.Converter(params, args.seed)
    os.makedirs(args.out, exist_ok=True)
    linearity(converter, args.title, os.path.join(args.out, "model_inl_dnl.png"))
    result = spectrum(converter, args.title, os.path.join(args.out, "model_spectrum.png"))
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    return 0 if math.isfinite(result["sndr_db"]) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
