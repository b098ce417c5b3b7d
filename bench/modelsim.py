import math
import os

from bench import spice
from bench import trim
from bench import trimstat as ts
from bench.spice import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")

# sequencer timing
CYCLE = 250e-9
EDGE = 2e-9
CONVERSION_CYCLES = 16
TRACK_CYCLES = 4.5          # trk high to smp falling, as in rtl/sar_seq.sv; smp rises half a cycle before trk
READ_AFTER_SAMPLE = 120e-9  # just before trk falls, half a cycle after smp

# front end sampled once at mid-code with cal high: smp falls, trk falls 125 ns later, top - vcm is read 150 ns on
FE_SAMPLE = 10e-9
FE_TRACK_END = FE_SAMPLE + 125e-9
FE_READ = FE_TRACK_END + 150e-9

# tracking ramp at the steepest slope of a -1 dBFS sine at Nyquist (2.5 V x 0.891 x pi x 125 kHz)
SLOPE = 0.871e6
RAMP_LOW = 0.05
RAMP_HIGH = 2.45
RAMP_POINTS = [0.15 + 2.2 * k / 24 for k in range(25)]
CAL_END = 400e-9
RAMP_START = 2.0e-6        # after cal falls, time for the buffer, vcm and vmid to settle at RAMP_LOW
# The lag overshoots by 0.5 mV for 200 ns after an abrupt turn of the ramp, which reached the levels read at each
# end; the speed eases in and out over 160 ns instead, reaching full slope 30 mV short of them
EASE = 160e-9

# memory steps: a conversion of vprev holds its code on the bottom plates, vin moves to vnew during it, then the
# array tracks vnew for 4.5 cycles; each level's reference is sampled after a long track at that level. Only the
# two largest steps are taken, each way, since each costs 800 to 1000 time points of the whole track load
LONG_TRACK = 1.0e-6
INPUT_EDGE = 10e-9
CHAINS = {"track": [0.1, 2.4, 0.1]}

# noise band: from the bin of a 4096-point record at 250 kS/s to well beyond the preamplifier's pole
NOISE_LOW = 60.0
NOISE_HIGH = 10e9
CDAC_FREQUENCY = 1e6
BITS = 10


def code_of(level, vref):
    """The code a conversion of `level` ends on: the largest whose DAC level is not above it."""
    return max(0, min(2 ** BITS - 1, int(math.floor(level / vref * 2 ** BITS))))


def bits_of(code):
    return [(code >> b) & 1 for b in range(BITS - 1, -1, -1)]


def eased(tau, ease, slope):
    """Distance covered `tau` into a start from rest whose speed rises to `slope` as a half cosine over `ease`."""
    return slope / 2 * (tau - ease / math.pi * math.sin(math.pi * tau / ease))


def stopping(tau, ease, slope):
    """Distance covered `tau` into a stop from `slope` to rest, the start's mirror image."""
    return slope * ease / 2 - eased(ease - tau, ease, slope)


class Wave:
    """A PWL waveform built forward in time; each move ramps over its own edge from the level held before."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start, level, edge=EDGE):
        last_time, last_level = self.points[-1]
        if start < last_time:
            raise MeasureError(f"waveform move at {start:.4g} s before its last point at {last_time:.4g} s")
        if level == last_level:
            return
        self.points += [(start, last_level), (start + edge, level)]

    def hold(self, at):
        """A point at the level held, which makes a breakpoint of ngspice's at `at`."""
        last_time, last_level = self.points[-1]
        if at < last_time:
            raise MeasureError(f"waveform point at {at:.4g} s before its last point at {last_time:.4g} s")
        self.points.append((at, last_level))

    def ramp(self, start, level, slope, ease=0.0, pieces=8):
        """From rest to rest at `slope`, the speed rising and falling as a half cosine over `ease` at each end,
        in `pieces` straight pieces an end."""
        last_time, last_level = self.points[-1]
        if start < last_time:
            raise MeasureError(f"ramp at {start:.4g} s before the waveform's last point at {last_time:.4g} s")
        sign = 1 if level > last_level else -1
        span = abs(level - last_level)
        if span < slope * ease:
            raise MeasureError(f"a ramp of {span:.3g} V is too short to ease in and out over {ease:.3g} s")
        steady = (span - slope * ease) / slope
        if start > last_time:
            self.points.append((start, last_level))
        ends = [k * ease / pieces for k in range(1, pieces + 1)] if ease > 0 else []
        for tau in ends:
            self.points.append((start + tau, last_level + sign * eased(tau, ease, slope)))
        middle = start + ease + steady
        self.points.append((middle, level - sign * slope * ease / 2))
        for tau in ends:
            self.points.append((middle + tau, level - sign * (slope * ease / 2 - stopping(tau, ease, slope))))

    def pwl(self, scale=1.0):
        return " ".join(f"{t:.10g} {scale * v:.6g}" for t, v in self.points)


def schedule(vref, part="track"):
    """Every control and the input against time, with the instants the analysis reads.

    Controls are in units of DVDD (0 or 1), the input in volts. Returns (waves, reads, t_end)."""
    chain = CHAINS[part]
    bits = [Wave(0.0) for _ in range(BITS)]
    reads = {"memory": [], "reference": {}}
    bits[0] = Wave(1.0)
    cal, trk, smp = Wave(1.0), Wave(1.0), Wave(1.0)
    vin = Wave(RAMP_LOW)

    # calibration sample at mid-code; b9 stays high until the first memory sample, since bits do not reach
    # the bottom plates in track
    reads["fe"] = FE_READ
    smp.move(FE_SAMPLE, 0.0)
    trk.move(FE_TRACK_END, 0.0)
    back = FE_READ + 20e-9
    smp.move(back, 1.0)
    trk.move(back + 0.5 * CYCLE, 1.0)
    cal.move(CAL_END, 0.0)
    vin.hold(FE_READ)

    # tracking ramp up and down
    vin.ramp(RAMP_START, RAMP_HIGH, SLOPE, EASE)
    top = vin.points[-1][0]
    vin.ramp(top, RAMP_LOW, SLOPE, EASE)
    bottom = vin.points[-1][0]
    reads["ramp"] = (RAMP_START, top, bottom)
    vin.move(bottom + 50e-9, chain[0], INPUT_EDGE)
    t = bottom + 50e-9 + LONG_TRACK

    # memory chain; bits stay at the code through the next track, where the sequencer clears them, since they
    # do not reach the bottom plates in track and each edge costs time points. A breakpoint at each read keeps
    # the read off an interpolation across a long time step
    reads["reference"][chain[0]] = t + READ_AFTER_SAMPLE
    vin.hold(t + READ_AFTER_SAMPLE)
    for k, level in enumerate(chain[1:]):
        previous = chain[k]
        smp.move(t, 0.0)
        for wave, bit in zip(bits, bits_of(code_of(previous, vref))):
            wave.move(t, float(bit))
        trk.move(t + 0.5 * CYCLE, 0.0)
        vin.move(t + CYCLE, level, INPUT_EDGE)
        smp.move(t + (CONVERSION_CYCLES - TRACK_CYCLES - 0.5) * CYCLE, 1.0)
        trk.move(t + (CONVERSION_CYCLES - TRACK_CYCLES) * CYCLE, 1.0)
        t += CONVERSION_CYCLES * CYCLE
        reads["memory"].append((previous, level, t + READ_AFTER_SAMPLE))
        vin.hold(t + READ_AFTER_SAMPLE)
        if level not in reads["reference"]:
            smp.move(t, 0.0)
            smp.move(t + 0.5 * CYCLE, 1.0)
            t += 0.5 * CYCLE + LONG_TRACK
            reads["reference"][level] = t + READ_AFTER_SAMPLE
            vin.hold(t + READ_AFTER_SAMPLE)
    smp.move(t, 0.0)
    t_end = t + READ_AFTER_SAMPLE + 10e-9
    waves = {"cal": cal, "trk": trk, "smp": smp, "vins": vin}
    waves.update({f"b{BITS - 1 - i}": wave for i, wave in enumerate(bits)})
    return waves, reads, t_end


TRACK_NODES = ("v(vins)", "v(xload.bot9)", "v(top)", "v(vcm)")
TRACK_COLUMNS = ("time", "vins", "bot9", "top", "vcm")
# 50 ns steps where nothing moves: 5 ns took twice the time points and moved no figure by more than 15 uV.
# Sparse, not KLU: KLU took a third less time but stopped both of two mismatch samples at tt ('timestep too
# small' at avdd, at a track start and in the operating point), which Sparse solved
MAX_STEP = 50e-9
# The first of bench/trim.py's solver settings, then vntol 1e-6 and chgtol 1e-16, then the others, then the first
# with 5 ns steps. Three tt samples stopped at control edges with 'timestep too small' at avdd under every other
# setting and ran to the end with the tight tolerances, which take about twice the time points. From the track
# state's nodesets Newton solves the operating point at once.
SOLVERS = trim.SOLVERS
TIGHT = "option vntol=1e-6 chgtol=1e-16\n" + SOLVERS[0]
TRACK_SOLVERS = ([(SOLVERS[0], MAX_STEP), (TIGHT, MAX_STEP)] + [(solver, MAX_STEP) for solver in SOLVERS[1:3]]
                 + [(SOLVERS[0], 5e-9)])


def includes(header, netlist, stdinc, *decks):
    """The run include's models: signoff's header and netlist, the kit's cells and the project's shared decks."""
    lines = [f".include {header}", f".include {netlist}"] + stdinc.splitlines()
    return "\n".join(lines + [f".include {os.path.join(TB, deck)}" for deck in decks]) + "\n"


def run_deck(folder, name, run_text, log_name=None):
    """tb/model_NAME.spice run in folder, with NAME_run.spice beside it from run_text."""
    with open(os.path.join(folder, f"{name}_run.spice"), "w") as f:
        f.write(run_text)
    return spice.run(folder, log_name or name, spice.deck(f"model_{name}"))


def track_run(header, netlist, stdinc, dvdd, vref, start, solver=None, max_step=MAX_STEP):
    """What tb/model_track.spice takes from each run: models, waveforms, the start's nodesets and the control
    block."""
    waves, _, t_end = schedule(vref)
    sources = [f"V{name} {name}s 0 pwl({waves[name].pwl(dvdd)})"
               for name in ("cal", "trk", "smp") + tuple(f"b{b}" for b in range(BITS - 1, -1, -1))]
    sources.append(f"Vins vins 0 pwl({waves['vins'].pwl()})")
    return includes(header, netlist, stdinc, "supplies.spice", "trackload.spice") + "\n".join(sources) + f"""
{start}
.control
{solver or SOLVERS[0]}
save {" ".join(TRACK_NODES)}
tran 1n {t_end:.9g} 0 {max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata track.txt {" ".join(TRACK_NODES)}
let last = length(time) - 1
let tend = time[last]
echo "track_end_s = $&tend"
.endc
"""


def read_table(path, columns):
    """Columns of a wrdata file (one time column, then one column a vector) as lists; a missing file, a header
    that does not name `columns`, a short row or a value that is not a number fails."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != len(columns):
        raise MeasureError(f"{path}: header {lines[0]!r} does not have the {len(columns)} columns expected")
    table = [[] for _ in columns]
    for n, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path} line {n}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path} line {n}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path} line {n}: not finite: {line.strip()!r}")
        for column, x in zip(table, row):
            column.append(x)
    if len(table[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(b < a for a, b in zip(table[0], table[0][1:])):
        raise MeasureError(f"{path}: the first column does not rise")
    return dict(zip(columns, table))


def value_at(xs, ys, x):
    """ys linearly interpolated at x over a rising xs; x outside xs fails."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:.6g} outside the data's {xs[0]:.6g}..{xs[-1]:.6g}")
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    if xs[hi] == xs[lo]:
        return ys[hi]
    return ys[lo] + (ys[hi] - ys[lo]) * (x - xs[lo]) / (xs[hi] - xs[lo])


def segment(table, start, end):
    """The rows of a table with start <= time <= end."""
    times = table["time"]
    keep = [i for i, t in enumerate(times) if start <= t <= end]
    if len(keep) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    return {name: [column[i] for i in keep] for name, column in table.items()}


def lag_against_input(vin, lag, levels):
    """lag read at each input level along one monotonic sweep of vin; a level the sweep does not cross fails."""
    if vin[-1] < vin[0]:
        vin, lag = vin[::-1], lag[::-1]
    if any(b < a for a, b in zip(vin, vin[1:])):
        raise MeasureError("the input is not monotonic over the ramp")
    return [value_at(vin, lag, v) for v in levels]


def tracking(levels, up, down, slope):
    """Time constant and offset at each level from the lag on the rising and falling ramp:
    up = off - tau S and down = off + tau S."""
    if slope <= 0:
        raise MeasureError("the ramp's slope must be positive")
    if not len(levels) == len(up) == len(down):
        raise MeasureError("levels and lags differ in length")
    tau = [(d - u) / (2 * slope) for u, d in zip(up, down)]
    offset = [(u + d) / 2 for u, d in zip(up, down)]
    if min(tau) <= 0:
        raise MeasureError(f"tracking time constant {min(tau):.3g} s is not positive: the ramps are swapped")
    return tau, offset


def analyse_track(table, reads, t_end):
    """The front end's offset (top less vcm after the calibration sample), the tracking ramp's time constant
    and offset, and the memory errors, each where the schedule has it."""
    if table["time"][-1] < t_end * (1 - 1e-9):
        raise MeasureError(f"the transient ended at {table['time'][-1]:.4g} s, before {t_end:.4g} s")
    times = table["time"]
    sampled = [b - t for b, t in zip(table["bot9"], table["top"])]
    found = {"memory": memory_errors(times, sampled, reads)}
    if "fe" in reads:
        found["offset_fe"] = value_at(times, table["top"], reads["fe"]) - value_at(times, table["vcm"], reads["fe"])
    if "ramp" in reads:
        start, top, bottom = reads["ramp"]
        lags = {}
        for name, a, b in (("up", start, top), ("down", top, bottom)):
            part = segment(table, a, b)
            lag = [bot - tp - v for bot, tp, v in zip(part["bot9"], part["top"], part["vins"])]
            lags[name] = lag_against_input(part["vins"], lag, RAMP_POINTS)
        tau, offset = tracking(RAMP_POINTS, lags["up"], lags["down"], SLOPE)
        found["tracking"] = {"vin": list(RAMP_POINTS), "tau_s": tau, "offset_v": offset}
    return found


def memory_errors(times, sampled, reads):
    """Each step's sampled value less the long-track reference at its new level."""
    reference = {level: value_at(times, sampled, t) for level, t in reads["reference"].items()}
    memory = {"vprev": [], "vnew": [], "error_v": []}
    for previous, level, t in reads["memory"]:
        if level not in reference:
            raise MeasureError(f"no reference at {level} V")
        memory["vprev"].append(previous)
        memory["vnew"].append(level)
        memory["error_v"].append(value_at(times, sampled, t) - reference[level])
    return memory


def buffer_run(header, netlist, vdd):
    return includes(header, netlist, "", "supplies.spice") + f"""
.control
op
let vmid_v = v(vmid)
print vmid_v
dc vins 0.05 {vdd - 0.1 + 1e-6:.6g} 0.01
set wr_singlescale
set wr_vecnames
wrdata buffer.txt v(bufout)
.endc
"""


def analyse_buffer(table, vdd):
    vin, vout = table["vin"], table["vout"]
    expected = int(round((vdd - 0.15) / 0.01)) + 1
    if len(vin) != expected:
        raise MeasureError(f"the buffer sweep has {len(vin)} points, expected {expected}")
    if abs(vin[0] - 0.05) > 1e-6 or abs(vin[-1] - (vdd - 0.1)) > 1e-6:
        raise MeasureError(f"the buffer sweep runs {vin[0]:.4g}..{vin[-1]:.4g} V, not 0.05..{vdd - 0.1:.4g} V")
    return {"vin": list(vin), "vout": list(vout)}


CDAC_DRIVES = [f"b{b}" for b in range(BITS - 1, -1, -1)] + ["bd", "top"]


def parse_caps(text):
    """Lines `cap NAME REAL IMAG`: the top plate's current in A at 1 V; later lines win; garbled lines fail."""
    currents = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("cap "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"garbled cap line: {line.strip()!r}")
        try:
            currents[fields[1]] = (float(fields[2]), float(fields[3]))
        except ValueError:
            raise MeasureError(f"garbled cap line: {line.strip()!r}") from None
    return currents


def capacitances(currents, frequency):
    """Each bit's, the dummy's and the top plate's own capacitance from the current into the held top plate:
    a driven bottom plate pushes +j w C in, the driven top plate draws -j w (every bit + Cp)."""
    omega = 2 * math.pi * frequency
    values = {}
    for name in CDAC_DRIVES:
        if name not in currents:
            raise MeasureError(f"no top-plate current with {name} driven")
        real, imag = currents[name]
        sign = -1 if name == "top" else 1
        c = sign * imag / omega
        if c <= 0 or abs(real) > 0.01 * abs(imag):
            raise MeasureError(f"{name}: current {real:.4g} + j {imag:.4g} A is not a capacitor's")
        values[name] = c
    weights = [values[f"b{b}"] for b in range(BITS - 1, -1, -1)]
    top = values["top"] - sum(weights) - values["bd"]
    if top < 0:
        raise MeasureError(f"the top plate's own capacitance {top:.4g} F is negative")
    return {"weights_f": weights, "dummy_f": values["bd"], "top_f": top}


def integrate_noise(frequency, density, low, high):
    """rms of a noise density (V/sqrt(Hz)) over low..high, trapezoids in log frequency on S(f) f."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the band {low:g}..{high:g} Hz is outside the spectrum's "
                           f"{frequency[0]:g}..{frequency[-1]:g} Hz")
    points = [(f, d * d * f) for f, d in zip(frequency, density) if low <= f <= high]
    edges = [(low, value_at(frequency, [d * d for d in density], low) * low),
             (high, value_at(frequency, [d * d for d in density], high) * high)]
    points = sorted(set(points + edges))
    total = 0.0
    for (f0, y0), (f1, y1) in zip(points, points[1:]):
        total += 0.5 * (y0 + y1) * math.log(f1 / f0)
    return math.sqrt(total)


def comparator_noise(table):
    frequency, output, inputs = table["frequency"], table["onoise"], table["inoise"]
    if min(inputs) <= 0 or min(output) <= 0:
        raise MeasureError("a noise density is not positive")
    gain = output[0] / inputs[0]
    if not 1 < gain < 1e4:
        raise MeasureError(f"preamplifier gain {gain:.4g} at {frequency[0]:g} Hz is not a preamplifier's")
    return integrate_noise(frequency, output, NOISE_LOW, NOISE_HIGH) / gain, gain


def check_solver(text):
    """The noise deck must have run on Sparse: every analysis names its solver, and none may be KLU."""
    solvers = [line for line in text.splitlines() if "direct linear solver" in line.lower()]
    if not solvers:
        raise MeasureError("the noise log does not say which solver ran")
    for line in solvers:
        if "sparse" not in line.lower():
            raise MeasureError(f"the noise deck ran on another solver than Sparse: {line.strip()!r}")


def trim_figures(offset_fe, found, inputs, preamp):
    """What the calibration leaves, input-referred: the threshold at 10000 while calibrating is the anchor and
    every other code follows from the multiplexers' reads and the preamplifier's trim gain."""
    attenuation = preamp["attenuation"]
    anchor = found[(ts.MID, 1)]
    gain = preamp["trim_gain"]
    calibration = ts.thresholds_all(anchor, gain, inputs, 1)
    conversion = ts.thresholds_all(anchor, gain, inputs, 0)
    largest, _, _, _ = ts.step_stats(conversion)
    cal_largest, _, _, _ = ts.step_stats(calibration)
    code = ts.calibrate(offset_fe, calibration)
    thresholds = [t / attenuation for t in conversion]
    return {
        "step_v": max(largest, cal_largest) / attenuation,
        "steps_v": [b - a for a, b in zip(thresholds, thresholds[1:])],
        "offset_fe_v": offset_fe / attenuation,
        "threshold_v": thresholds,
        "cal_code": code,
        "residual_v": (offset_fe - conversion[code]) / attenuation,
        "attenuation": attenuation,
    }


def simulate(folder, header, netlist, environ):
    vdd = float(environ["SIGNOFF_VDD"])
    dvdd = float(environ["SIGNOFF_DVDD"])
    vref = float(environ["SIGNOFF_VREF"])
    os.makedirs(folder, exist_ok=True)
    with open(header) as f:
        stdinc = trim.stdcell_include(f.read())
    walls = {}

    # one ngspice run at a time, since signoff gives each sample one core
    start, walls["start"] = trim.start(folder, header, netlist, stdinc)
    failure = None
    for k, (solver, step) in enumerate(TRACK_SOLVERS):
        try:
            run_text = track_run(header, netlist, stdinc, dvdd, vref, start, solver, step)
            text, walls["track"] = run_deck(folder, "track", run_text, "track" if k == 0 else f"track_s{k}")
            break
        except MeasureError as error:
            failure = error
    else:
        raise failure
    ts.need(ts.parse_values(text), "track_end_s")
    track = analyse_track(read_table(os.path.join(folder, "track.txt"), TRACK_COLUMNS), *schedule(vref)[1:])
    comparator = trim.comparator(folder, header, netlist, stdinc, dvdd, trim.PLAN[:1])

    text, walls["buffer"] = run_deck(folder, "buffer", buffer_run(header, netlist, vdd))
    vmid = ts.need(ts.parse_values(text), "vmid_v")
    buffer = analyse_buffer(read_table(os.path.join(folder, "buffer.txt"), ("vin", "vout")), vdd)

    text, walls["cdac"] = run_deck(folder, "cdac", includes(header, netlist, ""))
    cdac = capacitances(parse_caps(text), CDAC_FREQUENCY)

    text, walls["noise"] = run_deck(folder, "noise", includes(header, netlist, stdinc, "supplies.spice"))
    check_solver(text)
    noise, _ = comparator_noise(read_table(os.path.join(folder, "noise.txt"), ("frequency", "onoise", "inoise")))
    found, _, inputs, preamp, walls["cmp"] = comparator
    return {
        "vdd": vdd,
        "vref": vref,
        "vmid_v": vmid,
        "buffer": buffer,
        "tracking": track["tracking"],
        "memory": track["memory"],
        "cdac": cdac,
        "comparator": {"noise_v": noise, "noise_estimate": True},
        "trim": trim_figures(track["offset_fe"], found, inputs, preamp),
        "wall_s": walls,
    }
