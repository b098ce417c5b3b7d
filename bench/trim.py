#!/usr/bin/env python3
import os
import re
import sys
import time

from bench import trimstat as ts
from bench import spice
from bench.spice import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# one decision a 250 ns cycle, as in conversion: the last decision is read 5 ns in, the bottom plate and any code
# change ramp from 10 ns (2 ns edges), v(top) - v(vcm) is read at 120 ns, ck rises at 130 ns and falls 95 ns later
CYCLE = 250e-9
T_READ_Q = 5e-9
T_RAMP = 10e-9
T_READ_V = 120e-9
T_CK = 130e-9
T_CK_HIGH = 95e-9
EDGE = 2e-9
# the run's last decision is read 30 ns after its ck rises: no decision follows, so the run ends before the reset
T_READ_LAST = T_CK + 30e-9
BITS = {k: [(k >> b) & 1 for b in (4, 3, 2, 1, 0)] for k in range(ts.CODES)}
CONTROLS = ("t4", "t3", "t2", "t1", "t0", "cal")
WEIGHTS = (16, 8, 4, 2, 1, 32)

# search plan: (code, cal, prediction, grid, decisions, widest final bracket). The prediction is in bottom-plate
# volts, in ngspice's control language: p16 where the preamplifier's output would cross zero, from two points read
# before any ck; 11111 in conversion from the threshold at 10000 while calibrating (tc16), the preamplifier's gains
# and the trim inputs read through the multiplexers ($dc16, $dv31). Every decision lies a whole number of grid
# steps from the prediction.
# The first code is bisected from a bracket of 2 ** (decisions - 1) grid steps a side; all but the last decision
# halve it, and the last checks an end that no decision has confirmed, or halves it once more. The prediction p16
# missed the threshold by more than 3 mV in four of twenty mismatch samples at fast, so its bracket is 6 mV a side.
# The latch decides on the preamplifier's output, so each later code is searched where that output reaches the
# level that the first code's decisions bracketed, read at the code's prediction: three decisions, at the grid
# point nearest the threshold so found, at its neighbour on the side that the first shows, and then in the middle
# of the bracket or, where the threshold lies beyond, at the next grid point. The level is known to half the first
# code's finest step (22 uV at the top plate), which leaves too little margin for two decisions.
PLAN = [
    (16, 1, "p16", 6e-3 / 128, 8, 0.15e-3),
    (31, 0, "tc16 + gdc * (($dv31) - ($dc16)) / att", 1.6e-3 / 32, 3, 0.2e-3),
]


def plan_full():
    return PLAN + [(k, 0, f"tc16 + s * (($dv{k}) - ($dc16))", 0.8e-3 / 16, 3, 0.2e-3) for k in range(ts.CODES - 1)]


def variable(code, cal):
    return f"t{'c' if cal else 'v'}{code}"


def stdcell_include(header_text):
    if "sg13g2_stdcell" in header_text:
        return ""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f".include {path}\n"


# Solver settings, tried in order when ngspice fails (no operating point, 'timestep too small'). Where Newton,
# gmin and source stepping fail (the drivers' floating NOR3 nodes), a transient operating point in 10 ns steps
# over 10 us (13 vmid time constants) follows; it starts from what source stepping left, and fails from zero.
# Then vntol 1e-5 and chgtol 1e-15, which solve other mismatch samples; then 1 ns steps, which solved a sample
# whose 10 ns transient stopped at vref under both tolerance sets. Last, the transient operating point alone: a
# slow sample's gmin and source stepping ended on NaN at every node, from which no transient starts.
SOLVERS = ["optran 1 1 1 10n 10u 0",
           "option vntol=1e-5 chgtol=1e-15\noptran 1 1 1 10n 10u 0",
           "optran 1 1 1 1n 10u 0",
           "optran 0 0 0 10n 10u 0"]

FE_SAMPLE = 10e-9
FE_TRACK_END = FE_SAMPLE + 125e-9
FE_READ = FE_TRACK_END + 150e-9
START_NODES = "trim_start.nodes"
NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(" + ts.NUMBER + r")\s*$")


def deck(name):
    return spice.deck(f"trim_{name}")


def models(header, netlist, stdinc=""):
    return f".include {header}\n.include {netlist}\n{stdinc}"


def include_start(header, netlist, stdinc, solver=SOLVERS[0]):
    return f"""{models(header, netlist, stdinc)}
.control
{solver}
op
wrnodev {START_NODES}
.endc
"""


def nodesets(text):
    """The .ic lines that wrnodev wrote, as nodesets."""
    lines = []
    for line in text.splitlines():
        match = NODE_LINE.match(line)
        if match:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
        elif line.strip() and not line.startswith("*"):
            raise MeasureError(f"garbled node line from wrnodev: {line.strip()!r}")
    if not lines:
        raise MeasureError("wrnodev wrote no node")
    return "\n".join(lines) + "\n"


def include_fe(header, netlist, stdinc, start, solver=SOLVERS[0]):
    """smp falls at FE_SAMPLE and trk at FE_TRACK_END; v(top) - v(vcm) is read at FE_READ. start holds the
    nodesets from the start's operating point."""
    return f"""{models(header, netlist, stdinc)}
Vtrk trks 0 pwl(0 {{dvdd}} {FE_TRACK_END:.6g} {{dvdd}} {FE_TRACK_END + EDGE:.6g} 0)
Vsmp smps 0 pwl(0 {{dvdd}} {FE_SAMPLE:.6g} {{dvdd}} {FE_SAMPLE + EDGE:.6g} 0)
{start}
.control
{solver}
save v(top) v(vcm)
tran 1n {FE_READ:.6g} 0 5n
let last = length(time) - 1
let offset = v(top)[last] - v(vcm)[last]
let tend = time[last]
echo "offset_fe_v = $&offset"
echo "t_read_s = $&tend"
.endc
"""


PAIR_LEVELS = ("low", "mid", "high")


GAIN_STEP = 4e-3           # bottom-plate step between the two points read before any ck


def cycles(plan):
    """The run's cycles, [(code, cal, index)]: two cycles without ck (index -2: the sample, then a bottom-plate
    step that gives the preamplifier's gain), each code's decisions, and before each later code a cycle without
    ck (index -1) in which the trim and cal sources move."""
    code, cal = plan[0][:2]
    run = [(code, cal, -2), (code, cal, -2)]
    for j, (code, cal, _, _, n, _) in enumerate(plan):
        if j:
            run.append((code, cal, -1))
        run += [(code, cal, i) for i in range(n)]
    return run


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def control_waves(plan, dvdd):
    """PWL points of the trim and cal sources: the first code from the start, each later one ramping in (2 ns
    edges) early in the cycle without ck that comes before it."""
    run = cycles(plan)
    waves = {name: [(0.0, level * dvdd)] for name, level in zip(CONTROLS, BITS[plan[0][0]] + [plan[0][1]])}
    for n, (code, cal, index) in enumerate(run):
        if index != -1:
            continue
        start = n * CYCLE + T_RAMP
        for name, level in zip(CONTROLS, BITS[code] + [cal]):
            before = waves[name][-1][1]
            waves[name] += [(start, before), (start + EDGE, level * dvdd)]
    return waves


def state_index(code, cal):
    """State of the operating-point sweep: 0..31 in conversion, 32..63 while calibrating."""
    return 32 * cal + code


def sweep_point(code, cal):
    """Value of the sweep source at which the operating-point sweep holds the state. The sweep steps through the
    states in Gray code, so that one trim or cal input (one level shifter) flips from point to point."""
    state, point = state_index(code, cal), 0
    while state:
        point ^= state
        state >>= 1
    return point


def sweep_row(code, cal):
    """Row of the sweep's vectors that holds the state. The sweep runs from 63 down to 0: it leaves its last value
    as ngspice's time, and after a sweep that ended at 63 the first stop was refused with a warning on stderr,
    which once split a mux line in the log."""
    return 2 * ts.CODES - 1 - sweep_point(code, cal)


def control_sweep():
    """After the sweep of every code in both states: the taps, and for each state the trim inputs through the
    multiplexers and the preamplifier's output, echoed and kept in shell variables for the predictions."""
    lines = ["let tp = v(vcm)[0]", 'echo "tap0 = $&tp"']
    lines += [f"let tp = v(xcmp.xtd.t{k})[0]\necho \"tap{k} = $&tp\"" for k in range(1, ts.CODES + 1)]
    for cal in ts.STATES:
        for code in range(ts.CODES):
            i = sweep_row(code, cal)
            lines += [f"let va = v(xcmp.va)[{i}]", f"let vb = v(xcmp.vb)[{i}]",
                      f"let dd = v(xcmp.dm)[{i}] - v(xcmp.dp)[{i}]",
                      f'echo "mux {cal} {code} $&va $&vb $&dd"',
                      "let dif = vb - va", f'set d{"c" if cal else "v"}{code} = "$&dif"']
    i16, i31 = sweep_row(ts.MID, 1), sweep_row(ts.CODES - 1, 0)
    lines += [f"let gt = (v(xcmp.dm)[{i31}] - v(xcmp.dp)[{i31}] - v(xcmp.dm)[{i16}] + v(xcmp.dp)[{i16}])"
              f" / (v(xcmp.vb)[{i31}] - v(xcmp.va)[{i31}] - v(xcmp.vb)[{i16}] + v(xcmp.va)[{i16}])",
              'set trimgm = "$&gt"']
    return lines


READ_POINT = ["let vd = v(top)[length(v(top)) - 1] - v(vcm)[length(v(vcm)) - 1]",
              "let dd = v(xcmp.dm)[length(v(xcmp.dm)) - 1] - v(xcmp.dp)[length(v(xcmp.dp)) - 1]"]


def control_search(plan, dvdd):
    """The search as stop-and-resume steps: each cycle reads the last decision, narrows that code's bracket,
    and sets the next bottom-plate step (and, at a new code, the trim and cal sources)."""
    qth = 0.5 * dvdd
    lines = []
    add = lines.append
    run = cycles(plan)
    first = tuple(plan[0][:2])
    entries = {(code, cal): (pred, grid, n) for code, cal, pred, grid, n, _ in plan}
    if any(n != 3 for key, (_, _, n) in entries.items() if key != first):
        raise ValueError("a later code is searched in three decisions")
    last_index = {}
    for i, (code, cal, index) in enumerate(run):
        if index >= 0:
            last_index[(code, cal)] = i
    previous = None
    for n, (code, cal, index) in enumerate(run + [(-1, -1, -1)]):
        start = n * CYCLE
        if n == 0:
            # the first stop is set before the run starts, at T_READ_V
            lines += READ_POINT
            add('echo "point_a_v = 0"')
            add('echo "point_vd_a_v = $&vd"')
            add('echo "point_d_a_v = $&dd"')
            add("let vda = vd")
            add("let dda = dd")
            continue
        add("delete all")
        if code < 0:
            add(f"stop when time > {start - CYCLE + T_READ_LAST:.9g}")
        else:
            add(f"stop when time > {start + T_READ_Q:.9g}")
        add("resume")
        if n == 1:
            add(f"alter @vbot[pulse] = [ 0 {GAIN_STEP:.6g} {start + T_RAMP:.9g} {EDGE:.3g} {EDGE:.3g} 1 2 ]")
            add("delete all")
            add(f"stop when time > {start + T_READ_V:.9g}")
            add("resume")
            lines += READ_POINT
            add(f'echo "point_a_v = {GAIN_STEP:.6g}"')
            add('echo "point_vd_b_v = $&vd"')
            add('echo "point_d_b_v = $&dd"')
            add(f"let att = (vd - vda) / {GAIN_STEP:.6g}")
            add("let gmain = (dda - dd) / (vd - vda)")
            add("let gdc = ($trimgm) / gmain")
            add(f"let p16 = dda / (dda - dd) * {GAIN_STEP:.6g}")
            add(f"let ab = {GAIN_STEP:.6g}")
            add("let dq1 = -1")
            add("let dq0 = 1")
            continue
        if previous is not None:
            pcode, pcal, pindex = previous
            add("let qb = v(compb)[length(v(compb)) - 1]")
            add("let tq = time[length(time) - 1]")
            add(f'echo "dec {pcode} {pcal} {pindex} $&a $&vd $&qb $&tq"')
            if (pcode, pcal) == first:
                lines += bisect_step(qth)
            else:
                lines += cell_step(qth, pindex)
            if n - 1 == last_index[(pcode, pcal)]:
                add(f"let {variable(pcode, pcal)} = (lo + hi) / 2")
                if (pcode, pcal) == first:
                    add("let ddth = (dq1 + dq0) / 2")
                    add('echo "latch_level_v = $&ddth"')
                if (pcode, pcal) == (ts.CODES - 1, 0):
                    add("let s = (tv31 - tc16) / (($dv31) - ($dc16))")
            previous = None
        if code < 0:
            break
        if index == -1:
            # The bottom plate moves to the next code's prediction with the trim and cal sources, and the
            # preamplifier's output is read there at the end of the cycle: the trim inputs settle with a time
            # constant of about 40 ns, and the output read at T_READ_V was still 1.5 mV off.
            pred, grid, _ = entries[(code, cal)]
            add(f"let p = {pred}")
            add(f"let grid = {grid:.6g}")
            add(f"alter @vbot[pulse] = [ $&ab $&p {start + T_RAMP:.9g} {EDGE:.3g} {EDGE:.3g} 1 2 ]")
            add("let ab = p")
            continue
        if (code, cal) == first:
            if index == 0:
                pred, grid, count = entries[(code, cal)]
                add(f"let p = {pred}")
                add(f"let w = {grid * 2 ** (count - 1):.6g}")
                add(f"let wmin = {2 * grid * 1.01:.6g}")
                add("let lo = p - w")
                add("let hi = p + w")
                add("let lok = 0")
                add("let hok = 0")
            lines += bisect_choice()
        elif index == 0:
            lines += READ_POINT
            add("let vt = vd + (dd - ddth) / gmain")
            add("let steps = floor((vt - vd) / (att * grid) + 0.5)")
            add(f'echo "predicted_{code}_{cal}_v = $&vt"')
            add("let a = p + steps * grid")
            add("let lo = a")
            add("let hi = a")
            add("let lok = 0")
            add("let hok = 0")
        add(f"alter @vbot[pulse] = [ $&ab $&a {start + T_RAMP:.9g} {EDGE:.3g} {EDGE:.3g} 1 2 ]")
        add("let ab = a")
        add("delete all")
        add(f"stop when time > {start + T_READ_V:.9g}")
        add("resume")
        lines += READ_POINT
        previous = (code, cal, index)
    return lines


def cell_step(qth, index):
    """A later code's bracket after its decision INDEX, and the next point: one grid step on towards the
    threshold, or once both sides are known the bracket's middle."""
    lines = [f"if qb < {qth:.6g}",
             "  let hi = a",
             "  let hok = 1",
             "else",
             "  let lo = a",
             "  let lok = 1",
             "end"]
    if index == 0:
        return lines + ["let dir = 2 * lok - 1", "let a = a + dir * grid"]
    return lines + ["if lok * hok = 1",
                    "  let a = (lo + hi) / 2",
                    "else",
                    "  let a = a + dir * grid",
                    "end"]


def bisect_choice():
    """The first code's next point: the bracket's middle, or at the finest step an end that no decision has
    confirmed."""
    return ["let mode = 2",
            "let a = (lo + hi) / 2",
            "if hi - lo <= wmin",
            "  if lok = 0",
            "    let mode = 0",
            "    let a = lo",
            "  else",
            "    if hok = 0",
            "      let mode = 1",
            "      let a = hi",
            "    end",
            "  end",
            "end"]


def bisect_step(qth):
    """The first code's bracket after a decision, and the preamplifier's output on each side of the latch's
    level: the highest output that gave q = 1 (dq1) and the lowest that gave q = 0 (dq0)."""
    return [f"if qb < {qth:.6g}",
            "  if mode = 0",
            "    let hi = lo",
            "    let lo = lo - 2 * w",
            "    let lok = 0",
            "  else",
            "    let hi = a",
            "  end",
            "  let hok = 1",
            "  if dd > dq1",
            "    let dq1 = dd",
            "  end",
            "else",
            "  if mode = 1",
            "    let lo = hi",
            "    let hi = hi + 2 * w",
            "    let hok = 0",
            "  else",
            "    let lo = a",
            "  end",
            "  let lok = 1",
            "  if dd < dq0",
            "    let dq0 = dd",
            "  end",
            "end"]


def bit_source(name, weight, first, dvdd):
    """The sweep's share of one control: bit `weight` of the Gray code of the sweep index less the first code's
    bit, at DVDD level, so that the sum is the sweep's state in the sweep and the first code's (0 here) in the
    transient."""
    i = f"floor(v(sweep) + 0.5) + {weight}"
    return (f"B{name} {name}m 0 v = {dvdd:.6g} * (floor(({i}) / {2 * weight}) - 2 * floor(({i}) / {4 * weight})"
            f" - {first})")


def include_cmp(header, netlist, stdinc, dvdd, plan, solver=SOLVERS[0]):
    run = cycles(plan)
    t_end = (len(run) - 1) * CYCLE + T_READ_LAST + 5e-9
    ck = [(0.0, 0.0)]
    for i, (_, _, index) in enumerate(run):
        if index < 0:
            continue
        rise = i * CYCLE + T_CK
        ck += [(rise, 0.0), (rise + EDGE, dvdd), (rise + EDGE + T_CK_HIGH, dvdd), (rise + 2 * EDGE + T_CK_HIGH, 0.0)]
    code, cal = plan[0][:2]
    waves = control_waves(plan, dvdd)
    controls = []
    for name, weight, first in zip(CONTROLS, WEIGHTS, BITS[code] + [cal]):
        controls += [f"V{name} {name}s {name}m pwl({pwl(waves[name])})", bit_source(name, weight, first, dvdd)]
    taps = " ".join(f"v(xcmp.xtd.t{k})" for k in range(1, ts.CODES + 1))
    sweep = "\n".join(control_sweep())
    search = "\n".join(control_search(plan, dvdd))
    controls_text = "\n".join(controls)
    return f"""{models(header, netlist, stdinc)}
Vck cks 0 pwl({pwl(ck)})
Vsweep sweep 0 dc {sweep_point(code, cal)}
{controls_text}

.control
save v(top) v(vcm) v(compb) v(xcmp.va) v(xcmp.vb) v(xcmp.dm) v(xcmp.dp) {taps}
{solver}
dc vsweep 63 0 -1
{sweep}
stop when time > {T_READ_V:.9g}
tran 1n {t_end:.9g} 0 5n
{search}
resume
echo "cmp_done = 1"
.endc
"""


def deck_settle(header, netlist, stdinc):
    """tb/blk_trimdac.spice with this run's models and leaves."""
    with open(os.path.join(ROOT, "tb/blk_trimdac.spice")) as f:
        title, body = f.read().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{stdinc}{body}".replace(
        ".control\n", f".control\n{SOLVERS[0]}\n", 1)


def simulate(folder, name, include, attempt=None):
    """tb/trim_NAME.spice run in folder (as ATTEMPT.sp when given) with include as its trim_NAME_run.spice; the
    log and the wall time. Any failure raises."""
    with open(os.path.join(folder, f"trim_{name}_run.spice"), "w") as f:
        f.write(include)
    return spice.run(folder, attempt or name, deck(name))


def run_solvers(folder, name, make):
    """simulate(folder, name, make(solver)) with each of SOLVERS until ngspice succeeds; the last failure is
    raised."""
    failure = None
    for k, solver in enumerate(SOLVERS):
        try:
            text, wall = simulate(folder, name, make(solver), name if k == 0 else f"{name}_s{k}")
            if k:
                setting = solver.replace("\n", "; ")
                print(f"# {name}: solved with '{setting}' after {k} failed setting(s)")
            return text, wall
        except MeasureError as error:
            failure = error
    raise failure


def check_timing(plan, decisions):
    """Each decision must have been read at its own stop, the cycle after its ck, and the run's last one
    T_READ_LAST into its own cycle; q holds the decision from shortly after ck rises until the next ck, so a stop
    up to T_READ_Q early reads the same decision."""
    run = cycles(plan)
    due = {}
    for i, (code, cal, index) in enumerate(run):
        due[(code, cal, index)] = (i + 1) * CYCLE + T_READ_Q if i < len(run) - 1 else i * CYCLE + T_READ_LAST
    for code, cal, _, _, n, _ in plan:
        got = decisions.get((code, cal), [])
        if len(got) != n:
            raise ts.MeasureError(f"code {code:05b} cal {cal}: {len(got)} decisions read, {n} run")
        for d in got:
            expected = due[(code, cal, int(d[0]))]
            if not -T_READ_Q - 1e-12 <= d[4] - expected < 3e-9:
                raise ts.MeasureError(f"code {code:05b} decision {d[0]} read at {d[4]:.4g} s, due at "
                                      f"{expected:.4g} s: the run did not stop where planned")


def comparator(folder, header, netlist, stdinc, dvdd, plan):
    text, wall = run_solvers(folder, "cmp", lambda solver: include_cmp(header, netlist, stdinc, dvdd, plan, solver))
    values = ts.parse_values(text)
    ts.need(values, "cmp_done")
    decisions = ts.parse_decisions(text)
    check_timing(plan, decisions)
    found, width = {}, {}
    for code, cal, _, _, _, tol in plan:
        found[(code, cal)], width[(code, cal)] = ts.threshold(decisions[(code, cal)], dvdd, tol)
    taps = [ts.need(values, f"tap{k}") for k in range(ts.CODES + 1)]
    reads = ts.parse_mux(text)
    inputs = ts.trim_inputs(taps, reads)
    points = tuple(ts.need(values, f"point_{name}_v") for name in ("vd_a", "d_a", "vd_b", "d_b"))
    preamp = ts.preamp_gains(points, GAIN_STEP, reads, inputs)
    return found, width, inputs, preamp, wall


def start(folder, header, netlist, stdinc):
    """The start's operating point as nodesets for the track load's decks, and its wall time."""
    nodes = os.path.join(folder, START_NODES)
    if os.path.exists(nodes):
        os.remove(nodes)
    _, wall = run_solvers(folder, "start", lambda solver: include_start(header, netlist, stdinc, solver))
    try:
        with open(nodes) as f:
            return nodesets(f.read()), wall
    except OSError:
        raise MeasureError(f"the start wrote no {START_NODES}") from None


def front_end(folder, header, netlist, stdinc):
    """The start's operating point, then the front end from it; offset_fe and the wall time of both."""
    nodes, wall_start = start(folder, header, netlist, stdinc)
    text, wall = run_solvers(folder, "fe", lambda solver: include_fe(header, netlist, stdinc, nodes, solver))
    return ts.need(ts.parse_values(text), "offset_fe_v"), wall_start + wall


def pair_offsets(folder, header, netlist):
    text, wall = simulate(folder, "pair", models(header, netlist))
    values = ts.parse_values(text)
    return {name: ts.need(values, f"pair_{name}_v") for name in PAIR_LEVELS}, wall


def settling(folder, header, netlist, stdinc):
    text, wall = spice.run(folder, "settle", deck_settle(header, netlist, stdinc))
    values = ts.parse_values(text)
    names = ("settle_search_mv", "settle_small_mv", "settle_carry_mv", "settle_low_mv", "settle_full_mv")
    return {name: ts.need(values, name) for name in names}, wall


def figures(offset_fe, found, inputs, preamp, pairs):
    """The bench's figures, input-referred (divided by the top plate's attenuation), in mV."""
    attenuation = preamp["attenuation"]
    anchor = found[(ts.MID, 1)]
    gain, fit_residual = ts.trim_gain(found, inputs)
    calibration = ts.thresholds_all(anchor, gain, inputs, 1)
    conversion = ts.thresholds_all(anchor, gain, inputs, 0)
    largest, largest_code, smallest, smallest_code = ts.step_stats(conversion)
    cal_largest, _, cal_smallest, _ = ts.step_stats(calibration)
    up, down = ts.excursions(anchor, conversion)
    offset = offset_fe - anchor
    code = ts.calibrate(offset_fe, calibration)
    residual = offset_fe - conversion[code]
    mv = 1e3 / attenuation
    results = {
        "offset_mv": mv * offset,
        "step_mv": mv * max(largest, cal_largest),
        "step_min_mv": mv * min(smallest, cal_smallest),
        "offset_over_range": offset / min(up, down),
        "cal_code": code,
        "cal_residual_mv": mv * residual,
        "end_offset_low_mv": 1e3 * (pairs["low"] - pairs["mid"]),
        "end_offset_high_mv": 1e3 * (pairs["high"] - pairs["mid"]),
        "pair_offset_mid_mv": 1e3 * pairs["mid"],
        "offset_fe_mv": mv * offset_fe,
        "threshold_mid_mv": mv * anchor,
        "trim_up_mv": mv * up,
        "trim_down_mv": mv * down,
        "step_max_code": largest_code,
        "step_min_code": smallest_code,
        "trim_gain": gain,
        "trim_gain_dc": preamp["trim_gain"],
        "trim_linearity_mv": mv * preamp["residual"],
        "attenuation": attenuation,
    }
    if len(found) > 2:
        results["trim_fit_resid_mv"] = mv * fit_residual
    return results, conversion


def main(argv):
    full = "--full" in argv or os.environ.get("TRIM_FULL") == "1"
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("trim: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        print("trim: SIGNOFF_DVDD missing", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    with open(header) as f:
        stdinc = stdcell_include(f.read())
    plan = plan_full() if full else PLAN
    start = time.time()
    try:
        offset_fe, wall_fe = front_end(folder, header, netlist, stdinc)
        pairs, wall_pair = pair_offsets(folder, header, netlist)
        found, width, inputs, preamp, wall_cmp = comparator(folder, header, netlist, stdinc, dvdd, plan)
        results, conversion = figures(offset_fe, found, inputs, preamp, pairs)
        if full:
            settle, wall_settle = settling(folder, header, netlist, stdinc)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for code, cal in sorted(found):
        print(f"# code {code:05b} cal {cal}: threshold {1e3 * found[(code, cal)]:+.3f} mV at the top plate "
              f"(bracket {1e3 * width[(code, cal)]:.3f} mV)")
    if full:
        searched = [found[(k, 0)] for k in range(ts.CODES)]
        largest, _, smallest, _ = ts.step_stats(searched)
        mv = 1e3 / preamp["attenuation"]
        results["full_step_mv"] = mv * largest
        results["full_step_min_mv"] = mv * smallest
        results["full_line_dev_mv"] = mv * max(abs(s - c) for s, c in zip(searched, conversion))
        results.update(settle)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    timing = f"fe {wall_fe:.0f}, pair {wall_pair:.0f}, cmp {wall_cmp:.0f}"
    if full:
        timing += f", settle {wall_settle:.0f}"
    print(f"# wall time {time.time() - start:.0f} s: {timing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
