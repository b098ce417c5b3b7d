#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from bench.spice import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = ["rtl/sar_timing.sv", "tb/seq_analog.sv", "rtl/sar_seq.sv"]

# testbench, the figure it prints, the prefix of each line behind that figure, and the count of what it looked at
BENCHES = [
    ("tb/seq_tb.sv", "failures", "FAIL", "checks"),
    ("tb/seq_reset_tb.sv", "unknown_outputs", "UNKNOWN", "inspections"),
]




def count(text, name):
    """The whole number printed once as 'name = N'."""
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines '{name} = N', not one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise MeasureError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def read(text, figure, prefix, effort):
    """The figure of one testbench's output, with the lines behind it.

    A time-out, a figure that disagrees with its lines, or a run that looked at nothing is an error."""
    if re.search(r"^(timeout|FATAL)", text, re.MULTILINE):
        raise MeasureError("the testbench timed out or stopped")
    if count(text, effort) == 0:
        raise MeasureError(f"{effort} = 0: the testbench looked at nothing")
    value = count(text, figure)
    lines = [line for line in text.splitlines() if line.startswith(prefix + " ")]
    if len(lines) != value:
        raise MeasureError(f"{figure} = {value} with {len(lines)} {prefix} lines")
    return value, lines


def compile_bench(sources, vvp, root=ROOT):
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(root, s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(vvp, log, directory):
    with open(log, "w") as f:
        result = subprocess.run(["vvp", "-n", vvp], cwd=directory, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}; see {log}")
    return text


def run(directory, root=ROOT):
    figures = {}
    notes = []
    for testbench, figure, prefix, effort in BENCHES:
        name = os.path.splitext(os.path.basename(testbench))[0]
        vvp = os.path.join(directory, name + ".vvp")
        compile_bench(DESIGN[:1] + [testbench] + DESIGN[1:], vvp, root)
        log = os.path.join(directory, name + ".log")
        text = simulate(vvp, log, directory)
        try:
            figures[figure], lines = read(text, figure, prefix, effort)
        except MeasureError as e:
            raise MeasureError(f"{name}: {e}; see {log}") from None
        notes += [f"{name}: {line}" for line in lines]
        notes.append(f"{name}: {effort} {count(text, effort)}")
    return figures, notes


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("seq_tb: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    os.makedirs(directory, exist_ok=True)
    try:
        figures, notes = run(directory)
    except MeasureError as e:
        print(f"seq_tb: {e}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
