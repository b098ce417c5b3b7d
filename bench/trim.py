#!/usr/bin/env python3
"""trim bench: the offset that calibration must trim, and the comparator's trim range and step, on transistors.

signoff runs it once for each corner and mismatch sample from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER (models, .temp, .param vdd dvdd vref and, for a sample, the mismatch libraries and seed),
SIGNOFF_NETLIST (every listed leaf's .subckt), SIGNOFF_DVDD and SIGNOFF_VREF set. It writes its decks into
SIGNOFF_DIR, with a .spiceinit that loads the kit's OSDI models, and runs `ngspice -b` there.

Deck fe (front end, sampled once as in calibration): inmux (cal = 1: vmid to rrbuf's input), the rrbuf follower
and the buffer's track load as in tb/trackload.spice (tgsw, eleven dacdrv, cdac, topsw, vcm, bias), built here
from the same leaves so that b9 can take the mid-code; vmid from analog/vmid.spice. From the operating point
(track), smp falls (the sampling instant), trk falls 125 ns later (b9 to vref, the rest to avss), and
offset_fe = v(top) - v(vcm) is read 150 ns after that.

Deck pair: the rrbuf follower alone (bias block, input through 1 kOhm); two .op runs give its input offset
v(out) - v(inp) at 0.3 V (P pair alone) and 2.4 V (N pair alone). A deck of its own, so that the large front
end is not solved twice more: it is the same sample (seed) and the same statistics, not the same draw as deck fe.

Deck cmp (comparator threshold): sacomp with its trimdac, inp on a 6.5 pF cap_cmim top plate with topsw to
vcm, inn on vcm (analog/vcm.spice, fed by bias and vmid), q into lvldn and a kit inverter; ck and smp through kit
sg13g2_buf_2 on dvdd, the trim code through 1 kOhm. One transient: for each searched code the top plate is
sampled to vcm once (smp), then one decision a 250 ns cycle; before each cycle the bottom plate's source is
altered by the search (the run stops, reads q, sets the next step and resumes). A search first brackets the
threshold around a prediction (widening when a bracket end is wrong), then halves it. The threshold is read in
the comparator's own terms: v(top) - v(vcm) just before ck rises. Searched codes: 10000 first, then 10001,
01111 (the carry), 11111 and 00000. The trim string's taps, read at the operating point, give the trim pair's
input (vb - va) at every code; each other code's threshold is interpolated against it between the nearest
searched codes (the trim is linear in vb - va to ~0.03 mV: trim_fit_resid_mv, the largest residual of one line
through the searched codes).

Figures: offset_mv = offset_fe - threshold(10000); step_mv and step_min_mv, the largest and smallest of the 31
steps; offset_over_range = offset_mv / min(t(11111) - t(10000), t(10000) - t(00000)); pair_offset_p_mv,
pair_offset_n_mv. The offset without mismatch is this bench's offset_mv in its nominal run at each corner (the
project's row trim_offset_nominal holds it to 3 mV).
--full searches every code (32 searches: about 200 decisions against 36, some 5x the comparator deck's time;
a make target, not the CI run).
"""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trimstat as ts  # noqa: E402
import spiceinit  # noqa: E402

T = 250e-9                 # one decision a cycle, as in conversion (4 MHz)
T_STOP_Q = 5e-9            # in each cycle: read the last decision, set the next bottom-plate step
T_RAMP = 10e-9             # the altered sources (bottom plate, trim code) ramp from here, 2 ns edges
T_STOP_V = 120e-9          # read v(top) - v(vcm) (the first time point after), 10 ns before ck rises
T_CK = 130e-9              # ck rises (2 ns edges into the kit buffer), falls 95 ns later
T_CK_HIGH = 95e-9
T_SMP = (10e-9, 200e-9)    # in a sample cycle: smp high (top plate to vcm, trim code settles)
EDGE = 2e-9
CSIDE_UM = 65.8            # 6.5 pF cap_cmim, the array's total (1.5 fF/um2)
BIT = {k: [(k >> b) & 1 for b in (4, 3, 2, 1, 0)] for k in range(ts.NCODES)}

# search plan: (code, prediction, half-width of the first bracket, decisions, widest final bracket); prediction
# in the control language, from the codes searched before (c16, c17: their thresholds in bottom-plate volts;
# s = c17 - c16). A wrong bracket end costs one decision and doubles the final bracket, which stays inside its
# limit: code 10000 0.06 mV (0.12 after one widening), 10001 and 01111 0.06 (0.12), the ends 0.09 (0.19).
PLAN = [
    (16, "0", 8e-3, 10, 0.15e-3),
    (17, "c16 + 1.4e-3", 0.5e-3, 6, 0.15e-3),
    (15, "c16 - s", 0.5e-3, 6, 0.15e-3),
    (31, "c16 + 15 * s", 1.5e-3, 7, 0.3e-3),
    (0, "c16 - 16 * s", 1.5e-3, 7, 0.3e-3),
]
PLAN_NOM = [(16, "0", 8e-3, 10, 0.15e-3)]


def plan_full():
    p = [(16, "0", 8e-3, 10, 0.15e-3), (17, "c16 + 1.4e-3", 0.5e-3, 6, 0.15e-3)]
    for k in range(18, 32):
        p.append((k, f"c{k - 1} + s", 0.5e-3, 6, 0.15e-3))
    for k in range(15, -1, -1):
        p.append((k, f"c{k + 1} - s", 0.5e-3, 6, 0.15e-3))
    return p


def stdcell_include(header_text):
    if "sg13g2_stdcell" in header_text:
        return ""
    p = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f".include {p}\n"


def supplies():
    return """* supplies and references from the bench
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefs vrefs 0 {vref}
Rref vrefs vref 1
Vib ibs 0 {vdd}
Iib ibs ibias 10u
* the macro's vref decoupling, as in analog/sar_analog.spice
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u
"""


# ---------------------------------------------------------------- deck fe
def deck_fe(header, netlist, stdinc, dvdd, solver=None):
    solver = SOLVERS[0] if solver is None else solver
    trackload = os.path.join(os.getcwd(), "tb/trackload.spice")
    t_smp = 100e-9
    t_trk = t_smp + 125e-9
    t_read = t_trk + 150e-9
    return f"""trim bench, front end: inmux, rrbuf follower and its track load, sampled once at mid-code
.include {header}
.include {netlist}
.include {trackload}
{stdinc}{supplies()}* controls at DVDD level, 2 ns edges, through kit buffers on dvdd
Vcal cals 0 dc {dvdd}
Vtrk trks 0 pwl(0 {dvdd} {t_trk:.6g} {dvdd} {t_trk + EDGE:.6g} 0)
Vsmp smps 0 pwl(0 {dvdd} {t_smp:.6g} {dvdd} {t_smp + EDGE:.6g} 0)
Xbcal cal cals dvdd 0 sg13g2_buf_2
Xbtrk trk trks dvdd 0 sg13g2_buf_2
Xbsmp smp smps dvdd 0 sg13g2_buf_2
* mid-code: b9 = 1, the rest 0 (the bits matter only once trk is low)
Vb9 b9 0 dc {dvdd}
* the front end
Xvmid vref vmid 0 vmid
* vin held at 0.3 V through 1 kOhm (the off gate of inmux isolates it)
Vins vins 0 dc 0.3
Rin vins vin 1k
Xmux  vin vmid cal bufin dvdd avdd 0 inmux
Xbuf  bufin bufout bufout ib_buf avdd 0 rrbuf
Xload bufout vmid vref ibias trk smp b9 ib_buf top vcm dvdd avdd 0 trackload

.control
* operating point: where gmin and source stepping fail (dacdrv's break-before-make logic; seen nominal and with
* mismatch at tt), a transient op in 10 ns steps over 10 us (13 vmid time constants): ngspice's 100 ns and
* 30 ns steps fail with 'timestep too small'; 10 ns and 1 ns agree to 0.01 uV nominally. The solver lines below
* are the first of SOLVERS that succeeds
{solver}
save v(bufin) v(bufout) v(top) v(vcm)
tran 1n {t_read + 5e-9:.6g} 0 5n
let nn = length(time)
let ofs = v(top)[nn - 1] - v(vcm)[nn - 1]
let tend = time[nn - 1]
echo "offset_fe_v = $&ofs"
echo "t_read_s = $&tend"
.endc
.end
"""


# ---------------------------------------------------------------- deck pair
def deck_pair(header, netlist):
    return f"""trim bench, rrbuf pair offsets: the follower's input offset at 0.3 V (P pair alone) and 2.4 V (N pair alone)
.include {header}
.include {netlist}
{supplies()}Xb   ibias ib_buf ib_cmp ib_vcm avdd 0 bias
Vins vins 0 dc 0.3
Rin vins bufin 1k
Xbuf bufin bufout bufout ib_buf avdd 0 rrbuf

.control
op
let pp = v(bufout) - v(bufin)
echo "pair_p_v = $&pp"
alter vins dc = 2.4
op
let pn = v(bufout) - v(bufin)
echo "pair_n_v = $&pn"
.endc
.end
"""


# ---------------------------------------------------------------- deck cmp
def cycles(plan):
    """The run's cycles: [(kind, code, decision index)], kind 's' (sample) or 'd' (decision)."""
    out = []
    for code, _, _, n, _ in plan:
        out.append(("s", code, -1))
        out.extend(("d", code, i) for i in range(n))
    return out


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def control_cmp(plan, dvdd, cyc):
    qth = 0.5 * dvdd
    L = []
    add = L.append
    prev = None            # (code, index) of the last decision cycle, when the previous cycle was one
    first = {code: (pred, w) for code, pred, w, _, _ in plan}
    old = BIT[plan[0][0]]
    add("let ab = 0")
    last_of = {}
    for i, (kind, code, j) in enumerate(cyc):
        last_of[code] = i
    for n, (kind, code, j) in enumerate(cyc + [("e", -1, -1)]):
        t0 = n * T
        if n > 0:
            add("delete all")
            add(f"stop when time > {t0 + T_STOP_Q:.9g}")
            add("resume")
        # the decision of the last cycle
        if prev is not None:
            pc, pj = prev
            add("let qb = v(compb)[length(v(compb)) - 1]")
            add("let tq = time[length(time) - 1]")
            add(f'echo "dec {pc} {pj} $&a $&vd $&qb $&tq"')
            add(f"if qb < {qth:.6g}")
            add("  if mode = 0")
            add("    let hi = lo")
            add("    let hok = 1")
            add("    let lo = lo - 2 * w")
            add("    let w = 2 * w")
            add("  else")
            add("    let hi = a")
            add("    let hok = 1")
            add("  end")
            add("else")
            add("  if mode = 1")
            add("    let lo = hi")
            add("    let hi = hi + 2 * w")
            add("    let w = 2 * w")
            add("  else")
            add("    let lo = a")
            add("    let lok = 1")
            add("  end")
            add("end")
            if n - 1 == last_of[pc]:
                add(f"let c{pc} = (lo + hi) / 2")
                if pc == 17:
                    add("let s = c17 - c16")
            prev = None
        if kind == "e":
            break
        if kind == "s":
            bits = BIT[code]
            for b, v, o in zip((4, 3, 2, 1, 0), bits, old):
                add(f"alter @vt{b}[pulse] = [ {o * dvdd:.6g} {v * dvdd:.6g} {t0 + T_RAMP:.9g} {EDGE:.3g} "
                    f"{EDGE:.3g} 1 2 ]")
            old = bits
            add(f"alter @vbot[pulse] = [ $&ab 0 {t0 + T_RAMP:.9g} {EDGE:.3g} {EDGE:.3g} 1 2 ]")
            add("let ab = 0")
            pred, w = first[code]
            add(f"let p = {pred}")
            add(f"let w = {w:.6g}")
            add("let lo = p - w")
            add("let hi = p + w")
            add("let lok = 0")
            add("let hok = 0")
        else:
            add("if lok = 0")
            add("  let mode = 0")
            add("  let a = lo")
            add("else")
            add("  if hok = 0")
            add("    let mode = 1")
            add("    let a = hi")
            add("  else")
            add("    let mode = 2")
            add("    let a = (lo + hi) / 2")
            add("  end")
            add("end")
            add(f"alter @vbot[pulse] = [ $&ab $&a {t0 + T_RAMP:.9g} {EDGE:.3g} {EDGE:.3g} 1 2 ]")
            add("let ab = a")
            add("delete all")
            add(f"stop when time > {t0 + T_STOP_V:.9g}")
            add("resume")
            add("let vd = v(top)[length(v(top)) - 1] - v(vcm)[length(v(vcm)) - 1]")
            prev = (code, j)
    return L


def deck_cmp(header, netlist, stdinc, dvdd, plan, solver=None):
    solver = SOLVERS[0] if solver is None else solver
    cyc = cycles(plan)
    n = len(cyc)
    t_end = n * T + T_STOP_Q + 5e-9
    smp = [(0.0, dvdd)]
    ck = [(0.0, 0.0)]
    for i, (kind, _, _) in enumerate(cyc):
        t0 = i * T
        if kind == "s":
            if i > 0:
                smp += [(t0 + T_SMP[0], 0.0), (t0 + T_SMP[0] + EDGE, dvdd)]
            smp += [(t0 + T_SMP[1], dvdd), (t0 + T_SMP[1] + EDGE, 0.0)]
        else:
            a = t0 + T_CK
            ck += [(a, 0.0), (a + EDGE, dvdd), (a + EDGE + T_CK_HIGH, dvdd), (a + 2 * EDGE + T_CK_HIGH, 0.0)]
    c0 = BIT[plan[0][0]]
    taps = " ".join(f"v(xcmp.xtd.t{k})" for k in range(1, ts.NCODES + 1))
    lines = control_cmp(plan, dvdd, cyc)
    tapecho = []
    for k in range(1, ts.NCODES + 1):
        tapecho.append(f"let tp = v(xcmp.xtd.t{k})[0]")
        tapecho.append(f'echo "tap{k} = $&tp"')
    return f"""trim bench, comparator: sacomp + trimdac threshold at each searched trim code
.include {header}
.include {netlist}
{stdinc}{supplies()}* references and the comparator's neighbours
Xbias ibias ib_buf ib_cmp ib_vcm avdd 0 bias
* rrbuf's bias branch: a diode-connected pmos as in the buffer (its pin near avdd - 1.1 V)
XMbl ib_buf ib_buf avdd avdd sg13_hv_pmos w=8u l=2u ng=2
Xvmid vref vmid 0 vmid
Xvcm vmid vcm ib_vcm avdd 0 vcm
* the top plate: the array's 6.5 pF as one cap_cmim, its bottom plate driven by the search through 1 kOhm
* (6.5 ns, settled to 1e-7 by ck), and the top-plate switch to vcm
XCs top bot cap_cmim w={CSIDE_UM}u l={CSIDE_UM}u
Vbot bots 0 pulse(0 0 0 {EDGE:.3g} {EDGE:.3g} 1 2)
Rbot bots bot 1k
Xtop top vcm smp dvdd avdd 0 topsw
* the comparator, its result to DVDD and the sequencer's input cell
Xcmp top vcm ck t4 t3 t2 t1 t0 q ib_cmp dvdd avdd 0 sacomp
Xdn q compb dvdd 0 lvldn
Xin compq compb dvdd 0 sg13g2_inv_1
* controls at DVDD level: ck and smp through kit buffers (2 ns source edges), trim code through 1 kOhm; the
* search alters the bottom-plate and trim sources as pulses that ramp (2 ns) 10 ns after each stop: an altered
* dc value is an ideal step, and one of those stopped a run with 'timestep too small'

Vck cks 0 pwl({pwl(ck)})
Vsmp smps 0 pwl({pwl(smp)})
Xbck ck cks dvdd 0 sg13g2_buf_2
Xbsmp smp smps dvdd 0 sg13g2_buf_2
Vt4 t4s 0 pulse({c0[0] * dvdd:.6g} {c0[0] * dvdd:.6g} 0 {EDGE:.3g} {EDGE:.3g} 1 2)
Vt3 t3s 0 pulse({c0[1] * dvdd:.6g} {c0[1] * dvdd:.6g} 0 {EDGE:.3g} {EDGE:.3g} 1 2)
Vt2 t2s 0 pulse({c0[2] * dvdd:.6g} {c0[2] * dvdd:.6g} 0 {EDGE:.3g} {EDGE:.3g} 1 2)
Vt1 t1s 0 pulse({c0[3] * dvdd:.6g} {c0[3] * dvdd:.6g} 0 {EDGE:.3g} {EDGE:.3g} 1 2)
Vt0 t0s 0 pulse({c0[4] * dvdd:.6g} {c0[4] * dvdd:.6g} 0 {EDGE:.3g} {EDGE:.3g} 1 2)
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

.control
{solver}
save v(top) v(vcm) v(compb) {taps}
stop when time > {T_STOP_Q:.9g}
tran 1n {t_end:.9g} 0 5n
let tp = v(vcm)[0]
echo "tap0 = $&tp"
{chr(10).join(tapecho)}
{chr(10).join(lines)}
resume
echo "cmp_done = 1"
.endc
.end
"""


# ---------------------------------------------------------------- running
def run(d, name, text):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(d, name + ".log")
    t0 = time.time()
    err = os.path.join(d, name + ".err")
    with open(log, "w") as f, open(err, "w") as g:
        r = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=f, stderr=g)
    wall = time.time() - t0
    out = open(log).read()
    check_log(out + "\n" + open(err).read(), r.returncode, log)
    return out, wall


# Solver settings, tried in order when ngspice itself fails (no operating point, 'timestep too small'). First the
# default tolerances with a transient operating point in 10 ns steps; then the adc bench's tighter vntol and chgtol
# (the drivers' floating NOR3 nodes, design-notes 20: with the defaults 2 of 20 tt samples failed, with the tight
# ones 3 others did; where both converge they agree to about 0.01 mV on offset_fe); then 1 ns steps (a tt sample
# whose 10 ns transient operating point stopped at vref under both tolerance sets, design-notes 24; with 1 ns steps
# the two tolerance sets agree to 0.012 mV on its offset).
SOLVERS = ["optran 1 1 1 10n 10u 0",
           "option vntol=1e-5 chgtol=1e-15\noptran 1 1 1 10n 10u 0",
           "optran 1 1 1 1n 10u 0"]


def run_solvers(d, name, make):
    """run(d, name, make(solver)) with each of SOLVERS until ngspice succeeds; the last failure is raised."""
    last = None
    for k, solver in enumerate(SOLVERS):
        try:
            out, wall = run(d, name if k == 0 else f"{name}_s{k}", make(solver))
            if k:
                setting = solver.replace("\n", "; ")
                print(f"# {name}: solved with '{setting}' after {k} failed setting(s)")
            return out, wall
        except ts.MeasureError as e:
            last = e
    raise last


def check_log(text, rc, where="ngspice"):
    """Any failure of a run: a non-zero exit, an error line, a timestep failure or an interrupted run."""
    if rc != 0:
        raise ts.MeasureError(f"ngspice exited {rc} ({where})")
    low = text.lower()
    for bad in ("timestep too small", "singular matrix", "no such vector",
                "aborted", "fatal"):
        if bad in low:
            raise ts.MeasureError(f"ngspice: '{bad}' ({where})")
    for line in text.splitlines():
        s = line.strip().lower()
        if s.startswith("error") or " failed!" in s:
            raise ts.MeasureError(f"ngspice: {line.strip()} ({where})")


def comparator(d, header, netlist, stdinc, dvdd, plan, name):
    text, wall = run_solvers(d, name, lambda sv: deck_cmp(header, netlist, stdinc, dvdd, plan, sv))
    vals = ts.parse_values(text)
    ts.need(vals, "cmp_done")
    decs = ts.parse_decisions(text)
    # each decision must have been read at its own stop: the cycle after its ck, T_STOP_Q in
    due = {}
    for i, (kind, code, j) in enumerate(cycles(plan)):
        if kind == "d":
            due[(code, j)] = (i + 1) * T + T_STOP_Q
    thr, width = {}, {}
    for code, _, _, n, tol in plan:
        got = decs.get(code, [])
        if len(got) != n:
            raise ts.MeasureError(f"code {code}: {len(got)} decisions read, {n} run")
        for d in got:
            # q holds the decision from ck's fall (T_CK + T_CK_HIGH into the cycle) until the next cycle's ck
            # rise: a stop at the cycle boundary, up to T_STOP_Q before the planned one, reads the same decision
            if not -T_STOP_Q - 1e-12 <= d[4] - due[(code, d[0])] < 3e-9:
                raise ts.MeasureError(f"code {code} decision {d[0]} read at {d[4]:.4g} s, due at "
                                      f"{due[(code, d[0])]:.4g} s: the run did not stop where planned")
        thr[code], width[code] = ts.threshold(got, dvdd, tol)
    taps = [ts.need(vals, f"tap{k}") for k in range(ts.NCODES + 1)]
    return thr, width, taps, wall


def frontend(d, header, netlist, stdinc, dvdd, name):
    text, wall = run_solvers(d, name, lambda sv: deck_fe(header, netlist, stdinc, dvdd, sv))
    return ts.need(ts.parse_values(text), "offset_fe_v"), wall


def pairs(d, header, netlist):
    text, wall = run(d, "pair", deck_pair(header, netlist))
    vals = ts.parse_values(text)
    return ts.need(vals, "pair_p_v"), ts.need(vals, "pair_n_v"), wall


def main(argv):
    full = "--full" in argv
    d = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (d and header and netlist):
        print("trim: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        print("trim: SIGNOFF_DVDD missing", file=sys.stderr)
        return 2
    os.makedirs(d, exist_ok=True)
    spiceinit.write(os.path.join(d, ".spiceinit"))
    htext = open(header).read()
    stdinc = stdcell_include(htext)
    plan = plan_full() if full else PLAN
    t_start = time.time()
    try:
        ofe, w_fe = frontend(d, header, netlist, stdinc, dvdd, "fe")
        pp, pn, w_pair = pairs(d, header, netlist)
        thr, width, taps, w_cmp = comparator(d, header, netlist, stdinc, dvdd, plan, "cmp")
        dif = ts.tap_differences(taps)
        g, _, resid = ts.fit_gain(thr, dif)
        t = ts.thresholds_all(thr, dif)
        smax, kmax, smin, kmin = ts.step_stats(t)
        offset = ofe - thr[ts.MID]
        oor = ts.offset_over_range(offset, t)
    except ts.MeasureError as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    for code in sorted(thr):
        print(f"# code {code:05b}: threshold {1e3 * thr[code]:+.3f} mV (bracket {1e3 * width[code]:.3f} mV)")
    figs = {
        "offset_mv": 1e3 * offset,
        "step_mv": 1e3 * smax,
        "step_min_mv": 1e3 * smin,
        "offset_over_range": oor,
        "pair_offset_p_mv": 1e3 * pp,
        "pair_offset_n_mv": 1e3 * pn,
        "offset_fe_mv": 1e3 * ofe,
        "thr_mid_mv": 1e3 * thr[ts.MID],
        "trim_up_mv": 1e3 * (t[ts.NCODES - 1] - t[ts.MID]),
        "trim_down_mv": 1e3 * (t[ts.MID] - t[0]),
        "step_carry_mv": 1e3 * (t[ts.MID] - t[ts.MID - 1]),
        "step_max_code": kmax,
        "step_min_code": kmin,
        "trim_gain": g,
        "trim_fit_resid_mv": 1e3 * resid,
    }
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"# wall time {time.time() - t_start:.0f} s: fe {w_fe:.0f}, pair {w_pair:.0f}, cmp {w_cmp:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
