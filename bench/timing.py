import ast
import os
import re

from bench.spice import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGE = os.path.join(ROOT, "rtl", "sar_timing.sv")
SEQUENCER = [PACKAGE, os.path.join(ROOT, "rtl", "sar_seq.sv")]

DECLARATION = re.compile(r"^\s*localparam\s+(int|real)\s+(\w+)\s*=\s*([^;]+);\s*(//.*)?$")
OPERATORS = (ast.Add, ast.Sub, ast.Mult, ast.Div)


def evaluate(text, known):
    """A localparam's value: numbers, names declared above it, + - * / and brackets; anything else fails."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in known:
            return known[node.id]
        if isinstance(node, ast.BinOp) and isinstance(node.op, OPERATORS):
            a, b = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return a + b
            if isinstance(node.op, ast.Sub):
                return a - b
            if isinstance(node.op, ast.Mult):
                return a * b
            return a / b
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise MeasureError(f"can't read the timing value {text!r}")
    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise MeasureError(f"can't read the timing value {text!r}") from None


def read(path=PACKAGE):
    """Every localparam of the timing package, by name; a line of the package that is not one fails."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    values = {}
    inside = False
    for n, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if re.fullmatch(r"package\s+sar_timing\s*;", text):
            inside = True
            continue
        if text.startswith("endpackage"):
            inside = False
            continue
        match = DECLARATION.match(line)
        if not inside or not match:
            raise MeasureError(f"{path} line {n}: not a localparam of the timing package: {text!r}")
        kind, name, expression = match.group(1), match.group(2), match.group(3)
        value = evaluate(expression.strip(), values)
        values[name] = int(value) if kind == "int" else float(value)
    return values


_values = read()
PERIOD = _values["PERIOD_NS"] * 1e-9
SYNC_CYCLES = _values["SYNC_CYCLES"]
CAL_TRACK = _values["CAL_TRACK"]
CAL_CYCLES = _values["CAL_CYCLES"]
CONVERSION_CYCLES = _values["CONVERSION_CYCLES"]
SAMPLE_CYCLE = _values["SAMPLE_CYCLE"]
FIRST_DECISION = _values["FIRST_DECISION"]
LAST_DECISION = _values["LAST_DECISION"]
RELEASE = _values["RELEASE_NS"] * 1e-9
# smp rises at the rising edge after the last decision and trk half a cycle later; the array tracks from there to
# the next sample
TRACK_CYCLES = CONVERSION_CYCLES + SAMPLE_CYCLE - LAST_DECISION - 1.5
