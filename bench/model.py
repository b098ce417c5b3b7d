#!/usr/bin/env python3
import json
import os
import sys
import time

BENCH = os.path.dirname(os.path.abspath(__file__))
from bench import modelsim
from model import sar10
from bench import spice


def scalars(params):
    """The block figures printed by the bench, in the units their names carry."""
    tau = params["tracking"]["tau_s"]
    memory = params["memory"]["error_v"]
    trim = params["trim"]
    return {
        "vmid_v": params["vmid_v"],
        "trim_step_mv": 1e3 * trim["step_v"],
        "trim_residual_mv": 1e3 * trim["residual_v"],
        "trim_cal_code": trim["cal_code"],
        "cmp_noise_uv": 1e6 * params["comparator"]["noise_v"],
        "tau_min_ns": 1e9 * min(tau),
        "tau_max_ns": 1e9 * max(tau),
        "memory_worst_mv": 1e3 * max(memory, key=abs),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    start = time.time()
    try:
        params = modelsim.simulate(folder, header, netlist, os.environ)
    except (modelsim.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    params["temp_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    with open(os.path.join(folder, "params.json"), "w") as f:
        json.dump(params, f, indent=1)
    try:
        figures = sar10.figures(params, int(os.environ.get("SIGNOFF_SEED") or 1))
    except sar10.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in scalars(params).items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    walls = ", ".join(f"{name} {seconds:.0f}" for name, seconds in params["wall_s"].items())
    print(f"# wall time {time.time() - start:.0f} s: {walls}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
