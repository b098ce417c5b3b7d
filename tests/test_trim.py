import math
import os

import pytest

from bench import trimstat as ts
from bench import trim
from bench import spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEGMENT = 1.37e-3


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def string_taps(segments=None):
    """Taps T0..T32 of a string from 1.146 V down, each segment SEGMENT unless given."""
    segments = segments or [SEGMENT] * ts.CODES
    taps = [1.146]
    for s in segments:
        taps.append(taps[-1] - s)
    return taps


def mux_reads(taps, preamp_trim=2.7):
    """Reads of a decoder that selects what it should, with a preamplifier output proportional to vb - va."""
    reads = {}
    for cal in ts.STATES:
        for k in range(ts.CODES):
            va, vb = taps[k + 1 - cal], taps[ts.CODES - k]
            reads[(k, cal)] = (va, vb, preamp_trim * (vb - va))
    return reads


def test_threshold_known_answer_from_a_log():
    # code 10000 while calibrating: highest q = 0 at +0.187434 mV, lowest q = 1 at +0.223827 mV
    decisions = ts.parse_decisions(read("trim_cmp_log.txt"))
    assert sorted(decisions) == [(16, 1), (31, 0)]
    assert len(decisions[(16, 1)]) == 6 and len(decisions[(31, 0)]) == 4
    threshold, width = ts.threshold(decisions[(16, 1)], 1.2)
    assert threshold == pytest.approx(0.2056305e-3, abs=1e-9)
    assert width == pytest.approx(0.036393e-3, abs=1e-9)
    top, _ = ts.threshold(decisions[(31, 0)], 1.2)
    assert top - threshold == pytest.approx(15.5 * 1.376e-3, abs=0.05e-3)  # 15.5 steps up, not down


def test_threshold_reads_q_from_lvldn_polarity():
    decisions = ts.parse_decisions(read("trim_cmp_log.txt"))[(16, 1)]
    flipped = [(i, a, v, 1.2 - c, t) for i, a, v, c, t in decisions]
    with pytest.raises(ts.MeasureError):
        ts.threshold(flipped, 1.2)
    with pytest.raises(ts.MeasureError):
        ts.threshold(decisions, 2.4)                           # 1.2 V at half of DVDD: no decision


def test_threshold_fails_without_bracket_or_when_wide():
    with pytest.raises(ts.MeasureError):
        ts.threshold([(0, 0, 1e-3, 0.0, 0), (1, 0, 2e-3, 0.0, 0)], 1.2)
    with pytest.raises(ts.MeasureError):
        ts.threshold([(0, 0, 1e-3, 1.2, 0), (1, 0, 2e-3, 0.0, 0)], 1.2)
    with pytest.raises(ts.MeasureError):
        ts.threshold([(0, 0, 1.5e-3, 1.2, 0), (1, 0, 1.0e-3, 0.0, 0)], 1.2)


def test_mux_reads_and_taps_from_a_log():
    text = read("trim_cmp_log.txt")
    values = ts.parse_values(text)
    taps = [ts.need(values, f"tap{k}") for k in range(33)]
    assert taps[0] == pytest.approx(1.14594) and taps[32] == pytest.approx(1.1021)
    reads = ts.parse_mux(text)
    assert len(reads) == 64
    inputs = ts.trim_inputs(taps, reads)
    assert inputs[(16, 1)] == pytest.approx(0.0, abs=2e-5)
    assert inputs[(31, 0)] == pytest.approx(taps[1] - taps[32], abs=2e-5)    # 31 segments: vb = T1, va = T32
    assert inputs[(0, 1)] == pytest.approx(taps[32] - taps[0], abs=2e-5)     # 32 segments down


def test_decode_slip_is_caught():
    taps = string_taps()
    reads = mux_reads(taps)
    assert ts.trim_inputs(taps, reads)[(5, 0)] == pytest.approx(-21 * SEGMENT)
    slipped = dict(reads)
    va, vb, d = reads[(5, 0)]
    slipped[(5, 0)] = (taps[5], vb, d)                         # conversion read T(k), the calibration tap
    with pytest.raises(ts.MeasureError, match="va reads tap 5, expected tap 6"):
        ts.trim_inputs(taps, slipped)
    slipped = dict(reads)
    slipped[(9, 1)] = (reads[(9, 1)][0], taps[22], d)          # vb one tap off
    with pytest.raises(ts.MeasureError):
        ts.trim_inputs(taps, slipped)


def test_garbled_or_short_log_fails():
    text = read("trim_cmp_log_garbled.txt")
    with pytest.raises(ts.MeasureError):
        ts.parse_decisions(text)
    with pytest.raises(ts.MeasureError):
        ts.parse_mux(text)
    with pytest.raises(ts.MeasureError):
        ts.need(ts.parse_values(text), "cmp_done")
    good = read("trim_cmp_log.txt")
    missing = "\n".join(line for line in good.splitlines() if not line.startswith("mux 1 30 "))
    with pytest.raises(ts.MeasureError, match="11110 cal 1"):
        ts.parse_mux(missing)
    with pytest.raises(ts.MeasureError):
        ts.parse_decisions("dec 40 0 0 0.001 0.001 1.2 1e-6\n")      # no such code


def test_preamp_gains_known_answer_and_order():
    taps = string_taps()
    reads = mux_reads(taps)
    inputs = ts.trim_inputs(taps, reads)
    gains = ts.preamp_gains((0.005, -0.026, 0.009, -0.0476), 4e-3, reads, inputs)
    assert gains["attenuation"] == pytest.approx(1.0)
    assert gains["main"] == pytest.approx(5.4)
    assert gains["trim_gain"] == pytest.approx(0.5)
    assert gains["residual"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(ts.MeasureError):
        ts.preamp_gains((0.009, -0.0476, 0.005, -0.026), 4e-3, reads, inputs)   # the points swapped
    with pytest.raises(ts.MeasureError):
        ts.preamp_gains((0.005, -0.026, 0.0068, -0.0357), 4e-3, reads, inputs)  # half the step: not a divider


def test_calibration_rounds_to_the_nearest_threshold():
    step = 1.4e-3
    calibration = [(k - 16) * step for k in range(32)]
    conversion = [(k - 15.5) * step for k in range(32)]
    assert ts.calibrate(5.0e-3, calibration) == 19                 # 4.2 < 5.0 < 5.6 mV
    assert 5.0e-3 - conversion[19] == pytest.approx(0.1e-3)
    assert ts.calibrate(-5.0e-3, calibration) == 12                # -5.6 < -5.0 < -4.2 mV
    assert -5.0e-3 - conversion[12] == pytest.approx(-0.1e-3)
    for offset in [x * 0.1e-3 for x in range(-200, 200)]:
        residual = offset - conversion[ts.calibrate(offset, calibration)]
        assert abs(residual) <= 0.5 * step + 1e-12
    assert ts.calibrate(1.0, calibration) == 31 and ts.calibrate(-1.0, calibration) == 0


def test_thresholds_all_and_steps_follow_the_taps():
    segments = [SEGMENT] * ts.CODES
    segments[20] = 1.5 * SEGMENT                # T20..T21: vb crosses it from k = 11, va from k = 19
    taps = string_taps(segments)
    inputs = ts.trim_inputs(taps, mux_reads(taps))
    conversion = ts.thresholds_all(0.2e-3, 0.5, inputs, 0)
    calibration = ts.thresholds_all(0.2e-3, 0.5, inputs, 1)
    assert calibration[16] == pytest.approx(0.2e-3)
    assert conversion[16] - calibration[16] == pytest.approx(0.5 * SEGMENT)
    largest, kmax, smallest, kmin = ts.step_stats(conversion)
    assert largest == pytest.approx(1.25 * SEGMENT) and smallest == pytest.approx(SEGMENT)
    assert kmax in (11, 19) and kmin not in (11, 19)


def test_step_stats_picks_the_worst_in_both_orders():
    base = [k * 1.4e-3 for k in range(32)]
    t = list(base)
    t[20] += 0.3e-3
    smax, kmax, smin, kmin = ts.step_stats(t)
    assert (kmax, kmin) == (19, 20)
    assert smax == pytest.approx(1.7e-3) and smin == pytest.approx(1.1e-3)
    t = list(base)
    t[5] -= 0.3e-3
    smax, kmax, smin, kmin = ts.step_stats(t)
    assert (kmax, kmin) == (5, 4)
    t = list(base)
    t[16] = t[15] - 0.1e-3
    assert ts.step_stats(t)[2] < 0
    with pytest.raises(ts.MeasureError):
        ts.step_stats(base[:31])


def test_excursions_in_both_orders():
    conversion = [(k - 15.5) * 1.4e-3 for k in range(32)]
    up, down = ts.excursions(0.7e-3, conversion)
    assert (up, down) == (pytest.approx(21.0e-3), pytest.approx(22.4e-3))
    up, down = ts.excursions(-0.7e-3, conversion)
    assert (up, down) == (pytest.approx(22.4e-3), pytest.approx(21.0e-3))
    with pytest.raises(ts.MeasureError):
        ts.excursions(0.0, list(reversed(conversion)))


def figures_case(offset_fe=2.0e-3, pairs=None):
    segments = [SEGMENT] * ts.CODES
    segments[3] = 1.6 * SEGMENT                 # one wide segment: the largest step is 1.3 segments
    taps = string_taps(segments)
    reads = mux_reads(taps)
    inputs = ts.trim_inputs(taps, reads)
    found = {(16, 1): 0.3e-3, (31, 0): 0.3e-3 + 0.5 * (inputs[(31, 0)] - inputs[(16, 1)])}
    preamp = ts.preamp_gains((0.005, -0.026, 0.00884, -0.0467), 4e-3, reads, inputs)
    pairs = pairs or {"low": 1.5e-3, "mid": -0.5e-3, "high": 0.2e-3}
    return trim.figures(offset_fe, found, inputs, preamp, pairs)[0]


def test_figures_known_answers():
    f = figures_case()
    scale = 1e3 / 0.96
    assert f["attenuation"] == pytest.approx(0.96)
    assert f["step_mv"] == pytest.approx(scale * 1.3 * SEGMENT)            # the largest step, input-referred
    assert f["step_min_mv"] == pytest.approx(scale * SEGMENT)
    assert f["offset_mv"] == pytest.approx(scale * 1.7e-3)                  # offset_fe above the threshold
    assert f["threshold_mid_mv"] == pytest.approx(scale * 0.3e-3)
    assert f["end_offset_low_mv"] == pytest.approx(2.0)
    assert f["end_offset_high_mv"] == pytest.approx(0.7)
    assert f["trim_gain"] == pytest.approx(0.5)
    assert f["cal_code"] == 17                                              # 1.67 < 2.0 < 3.04 mV while calibrating
    assert f["cal_residual_mv"] == pytest.approx(scale * (2.0e-3 - (0.3e-3 + 1.5 * SEGMENT)))   # 17 in conversion


def test_figures_sign_and_order():
    low = figures_case(offset_fe=-1.1e-3)
    assert low["offset_mv"] == pytest.approx(-1e3 / 0.96 * 1.4e-3)            # below the threshold: negative
    assert low["offset_over_range"] < 0 < figures_case()["offset_over_range"]
    swapped = figures_case(pairs={"low": 0.2e-3, "mid": -0.5e-3, "high": 1.5e-3})
    assert (swapped["end_offset_low_mv"], swapped["end_offset_high_mv"]) == (pytest.approx(0.7), pytest.approx(2.0))


def test_offset_over_range_takes_the_smaller_excursion_in_both_orders():
    # the calibration-state trees read 10000 with vb - va = +0.2 or -0.2 segment: the excursions are 15.4 and
    # 15.6 segments at a trim gain of 0.5, the smaller one above or below the threshold
    taps = string_taps()
    for shift, up, down in ((0.2, 15.4, 15.6), (-0.2, 15.6, 15.4)):
        reads = mux_reads(taps)
        va, vb, _ = reads[(16, 1)]
        reads[(16, 1)] = (va - shift * SEGMENT, vb, 2.7 * shift * SEGMENT)
        inputs = ts.trim_inputs(taps, reads)
        found = {(16, 1): 0.3e-3, (31, 0): 0.3e-3 + 0.5 * (inputs[(31, 0)] - inputs[(16, 1)])}
        preamp = ts.preamp_gains((0.005, -0.026, 0.00884, -0.0467), 4e-3, reads, inputs)
        f = trim.figures(2.0e-3, found, inputs, preamp, {"low": 0.0, "mid": 0.0, "high": 0.0})[0]
        assert f["trim_up_mv"] == pytest.approx(1e3 / 0.96 * up * SEGMENT)
        assert f["trim_down_mv"] == pytest.approx(1e3 / 0.96 * down * SEGMENT)
        assert f["offset_over_range"] == pytest.approx(1.7e-3 / (15.4 * SEGMENT))


def test_plan_cycles_and_deck():
    run = trim.cycles(trim.PLAN)
    decisions = sum(p[4] for p in trim.PLAN)
    assert len(run) == 2 + (len(trim.PLAN) - 1) + decisions
    assert [c[2] for c in run[:3]] == [-2, -2, 0]
    text = trim.include_cmp("h.sp", "n.sp", "", 1.2, trim.PLAN)
    assert text.startswith(".include h.sp\n.include n.sp\n")
    assert text.count('echo "dec ') == decisions
    assert text.count("stop when time >") == 1 + len(run) + 1 + decisions
    assert "Xcmp top vcm ck cal t4 t3 t2 t1 t0 q ib_cmp dvdd avdd 0 sacomp" in trim.deck("cmp")
    assert "Rcal cals cal 1k" in trim.deck("cmp")
    assert "alter @vt" not in text and "alter @vcal" not in text
    change = (2 + trim.PLAN[0][4]) * trim.CYCLE + trim.T_RAMP                # the cycle after 10000's decisions
    ramp = f"{change:.9g} {{}} {change + trim.EDGE:.9g} {{}})"
    assert "Vcal cals calm pwl(0 1.2 " + ramp.format(1.2, 0) in text         # calibration, then conversion
    assert "Vt4 t4s t4m pwl(0 1.2 " + ramp.format(1.2, 1.2) in text
    assert "Vt3 t3s t3m pwl(0 0 " + ramp.format(0, 1.2) in text
    assert "Vsweep sweep 0 dc 32" in text                                    # 110000 in Gray code
    assert "Bcal calm 0 v = 1.2 * (floor((floor(v(sweep) + 0.5) + 32) / 64)" in text
    assert "dc vsweep 63 0 -1" in text and "let va = v(xcmp.va)[31]" in text       # 10000 calibrating, row 63 - 32


def gray_bits(source, point):
    """The level that a bit_source line gives at a sweep point, with floor as ngspice's."""
    expression = source.split(" v = ", 1)[1].replace("floor(v(sweep) + 0.5)", str(point))
    return eval(expression, {"floor": math.floor})


def test_sweep_steps_one_control_at_a_time_and_reads_each_state():
    sources = [trim.bit_source(name, weight, 0, 1.0) for name, weight in zip(trim.CONTROLS, trim.WEIGHTS)]
    states = [sum(w * round(gray_bits(s, i)) for s, w in zip(sources, trim.WEIGHTS)) for i in range(64)]
    assert sorted(states) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(states, states[1:]))
    for code, cal in ((16, 1), (31, 0), (0, 1), (5, 0)):
        assert states[trim.sweep_point(code, cal)] == trim.state_index(code, cal)
    assert (trim.sweep_point(16, 1), trim.sweep_point(31, 0), trim.sweep_point(5, 0)) == (32, 21, 6)
    assert (trim.sweep_row(16, 1), trim.sweep_row(31, 0)) == (31, 42)
    first = trim.bit_source("t4", 16, 1, 1.2)
    assert gray_bits(first, trim.sweep_point(16, 1)) == pytest.approx(0.0)     # the first code's bit taken off
    assert gray_bits(first, trim.sweep_point(15, 1)) == pytest.approx(-1.2)


def test_later_codes_are_searched_about_the_latch_level():
    text = "\n".join(trim.control_search(trim.PLAN, 1.2))
    head, later = text.split("let tc16 = (lo + hi) / 2", 1)
    assert "let ddth = (dq1 + dq0) / 2" in later.split("alter", 1)[0]
    assert "  if dd > dq1\n    let dq1 = dd" in head and "  if dd < dq0\n    let dq0 = dd" in head
    assert "let wmin = 9.46875e-05" in head and "let w = 0.006" in head        # 6 mV a side
    # the prediction is read at the end of the cycle in which the trim moved, before the first decision's step
    read = later.index("let vt = vd + (dd - ddth) / gmain")
    assert later.index("let grid = 5e-05") < later.index("stop when time > 2.755e-06") < read
    assert read < later.index("let a = p + steps * grid") < later.index("alter @vbot[pulse] = [ $&ab $&a 2.76e-06")
    assert later.count('echo "dec 31 0 ') == 3
    assert "let dir = 2 * lok - 1" in later and "if lok * hok = 1\n  let a = (lo + hi) / 2" in later
    with pytest.raises(ValueError):
        trim.control_search([trim.PLAN[0], (31, 0, "p", 5e-5, 5, 0.2e-3)], 1.2)


def test_check_timing_catches_a_late_read():
    plan = trim.PLAN
    run = trim.cycles(plan)
    due = [(i + 1) * trim.CYCLE + trim.T_READ_Q for i, c in enumerate(run) if c[2] >= 0]
    due[-1] = (len(run) - 1) * trim.CYCLE + trim.T_CK + 30e-9                   # the last before its reset
    keys = [(c[0], c[1], c[2]) for c in trim.cycles(plan) if c[2] >= 0]
    decisions = {}
    for (code, cal, index), t in zip(keys, due):
        decisions.setdefault((code, cal), []).append((index, 0.0, 0.0, 1.2, t))
    trim.check_timing(plan, decisions)
    late = {k: list(v) for k, v in decisions.items()}
    index, a, vd, q, t = late[(31, 0)][2]
    late[(31, 0)][2] = (index, a, vd, q, t + trim.CYCLE)
    with pytest.raises(ts.MeasureError):
        trim.check_timing(plan, late)
    short = {k: v[:-1] for k, v in decisions.items()}
    with pytest.raises(ts.MeasureError):
        trim.check_timing(plan, short)
    after = {k: list(v) for k, v in decisions.items()}
    index, a, vd, q, t = after[(31, 0)][-1]
    after[(31, 0)][-1] = (index, a, vd, q, len(run) * trim.CYCLE + trim.T_READ_Q)   # read after the reset
    with pytest.raises(ts.MeasureError):
        trim.check_timing(plan, after)


def test_main_fails_without_its_environment(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD"):
        monkeypatch.delenv(k, raising=False)
    assert trim.main([]) != 0


def test_run_solvers_falls_back_then_fails(monkeypatch):
    calls = []

    def solves_only_with(marker):
        def fake_simulate(folder, name, include, attempt=None):
            calls.append((attempt, include))
            if marker not in include:
                raise ts.MeasureError("ngspice: 'timestep too small' (x)")
            return "ok", 1.0
        return fake_simulate

    for marker, names in (("vntol", ["fe", "fe_s1"]), ("optran 1 1 1 1n ", ["fe", "fe_s1", "fe_s2"])):
        calls.clear()
        monkeypatch.setattr(trim, "simulate", solves_only_with(marker))
        out, _ = trim.run_solvers("/nonexistent", "fe", lambda solver: "deck\n" + solver)
        assert out == "ok" and [c[0] for c in calls] == names

    def always_fails(folder, name, include, attempt=None):
        raise ts.MeasureError("ngspice exited 1 (x)")

    monkeypatch.setattr(trim, "simulate", always_fails)
    with pytest.raises(ts.MeasureError):
        trim.run_solvers("/nonexistent", "fe", lambda solver: "deck\n" + solver)


STOPPED_LOG = """40: condition met: stop  when time > 1.2e-07
doAnalyses: Too many iterations without convergence

tran simulation interrupted
point_vd_a_v = 0.0048
41: condition met: stop  when time > 2.55e-07
doAnalyses: pause requested

simulation interrupted
cmp_done = 1
"""


def test_stops_of_a_search_pass_and_an_interruption_beyond_them_fails():
    spice.check_log(STOPPED_LOG, 0)
    with pytest.raises(ts.MeasureError, match="simulation interrupted"):
        spice.check_log(STOPPED_LOG + "simulation interrupted\n", 0)
    with pytest.raises(ts.MeasureError, match="timestep too small"):
        spice.check_log(STOPPED_LOG + "doAnalyses: TRAN:  Timestep too small\n", 0)
    assert "point_vd_a_v = 0.0048" in spice.without_stops(STOPPED_LOG)


def test_nodesets_from_wrnodev():
    text = ("* Intermediate Transient Solution\n* Circuit: x\n"
            ".ic v(avdd) = 3.29961\n.ic v(xload.xvcm.b) = 0.45381\n.ic v(xbuf.g1) = -2.5e-09\n")
    assert trim.nodesets(text) == (".nodeset v(avdd)=3.29961\n.nodeset v(xload.xvcm.b)=0.45381\n"
                                   ".nodeset v(xbuf.g1)=-2.5e-09\n")
    with pytest.raises(ts.MeasureError):
        trim.nodesets(text + ".ic v(top) = nan\n")
    with pytest.raises(ts.MeasureError):
        trim.nodesets("* Circuit: x\n")


def test_decks_find_their_includes_from_a_run_folder():
    tb = os.path.join(trim.ROOT, "tb")
    for name in ("start", "fe", "pair", "cmp"):
        lines = [line.split() for line in trim.deck(name).splitlines() if line.lower().startswith(".include")]
        assert lines[0] == [".include", f"trim_{name}_run.spice"]                   # from the run folder
        assert [".include", os.path.join(tb, "supplies.spice")] in lines
    assert ".include " + os.path.join(tb, "trackload.spice") in trim.deck("fe")


def test_front_end_starts_from_the_track_state():
    assert "Xload bufout vmid vref ibias trk smp b9 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload" in \
        trim.deck("fe")
    with open(os.path.join(ROOT, "tb", "track_nodesets.spice")) as f:
        text = f.read()
    assert f".include {os.path.join(ROOT, 'tb', 'track_nodesets.spice')}" in trim.deck("fe")
    assert "v(xload.xd9.b)={vdd}" in text and "v(xload.xd9.bitb)=0" in text          # b9 high
    for driver in ("xd8", "xd7", "xd6", "xd5", "xd4", "xd3", "xd2", "xd1", "xd0", "xdd"):
        assert f"v(xload.{driver}.b)=0" in text and f"v(xload.{driver}.bitb)={{vdd}}" in text
        assert f"v(xload.{driver}.gbn)={{vdd}}" in text and f"v(xload.{driver}.ggn)=0" in text   # on the bus
    include = trim.include_fe("h.sp", "n.sp", "", ".nodeset v(vmid)=1.25\n")
    assert ".nodeset v(vmid)=1.25" in include and f"tran 1n {trim.FE_READ:.6g} 0 5n" in include
    assert f"Vsmp smps 0 pwl(0 {{dvdd}} {trim.FE_SAMPLE:.6g} " in include


TOY = """toy comparator: a linear preamplifier and a latch that decides on its output
.include trim_cmp_run.spice
Vvcm vcm 0 1.146
Vbot bots 0 pulse(0 0 0 2n 2n 1 2)
Rbot bots bot 1k
Cbot bot 0 1p
Etop top vcm bot 0 0.95
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Rcal cals cal 1k
Xcmp top vcm t4 t3 t2 t1 t0 cal compb toy
.subckt toy inp inn t4 t3 t2 t1 t0 cal compb
Xtd inn string
Bk k 0 v = 16 * u(v(t4) - 0.6) + 8 * u(v(t3) - 0.6) + 4 * u(v(t2) - 0.6) + 2 * u(v(t1) - 0.6) + u(v(t0) - 0.6)
Bc c 0 v = u(v(cal) - 0.6)
Bva va 0 v = v(inn) - {segment} * (v(k) + 1 - v(c))
Bvb vb 0 v = v(inn) - {segment} * (32 - v(k))
Bdm dm 0 v = -2.7 * (v(inp) - v(inn)) + 1.35 * (v(vb) - v(va))
Bdp dp 0 v = 2.7 * (v(inp) - v(inn)) - 1.35 * (v(vb) - v(va))
Bq compb 0 v = 1.2 * u(v(dm) - v(dp) - ({level} + {shift} * (1 - v(c))))
.ends toy
.subckt string t0
{string}
.ends string
.end
"""


def toy_comparator(folder, monkeypatch, level, shift):
    """The bench's search on a comparator whose latch decides at preamplifier output LEVEL while calibrating and
    LEVEL + SHIFT in conversion, with a main gain of 5.4, a trim gain of 0.5 and a top-plate gain of 0.95."""
    string = "\n".join(f"R{k} t{k} t{k + 1} 1k" for k in range(32)) + "\nRb t32 0 800k"
    segment = 1.146 / 832
    deck = TOY.format(segment=segment, level=level, shift=shift, string=string)
    monkeypatch.setattr(trim, "deck", lambda name: deck)
    (folder / "models.spice").write_text("* none\n")
    (folder / ".spiceinit").write_text("set numdgt=10\nset num_threads=1\n")
    found, width, inputs, preamp, _ = trim.comparator(str(folder), str(folder / "models.spice"),
                                                      str(folder / "models.spice"), "", 1.2, trim.PLAN)
    return found, width, 31 * segment


# A latch level of 24 mV puts the threshold 4.7 mV (bottom plate) from the prediction, beyond a 3 mV bracket.
@pytest.mark.parametrize("level, shift", [(-1e-3, 0.0), (2e-3, 0.0), (-1e-3, 0.34e-3), (2e-3, -0.34e-3),
                                          (-24e-3, 0.0), (24e-3, 0.0)])
def test_search_finds_the_toy_thresholds(tmp_path, monkeypatch, level, shift):
    found, width, trim_input = toy_comparator(tmp_path, monkeypatch, level, shift)
    expected16 = -level / 5.4
    expected31 = (2.7 * trim_input - level - shift) / 5.4
    assert abs(found[(16, 1)] - expected16) <= width[(16, 1)] / 2 + 1e-9
    assert width[(16, 1)] == pytest.approx(0.95 * 6e-3 / 128, rel=1e-2)
    assert abs(found[(31, 0)] - expected31) <= width[(31, 0)] / 2 + 1e-9
    # a latch level that moved by 1.3 grid steps between the codes costs the third decision's halving
    assert width[(31, 0)] == pytest.approx(0.95 * (1.6e-3 / 32) / (1 if shift else 2), rel=1e-2)


def test_search_fails_when_the_latch_level_moved_too_far(tmp_path, monkeypatch):
    with pytest.raises(ts.MeasureError, match="did not bracket"):
        toy_comparator(tmp_path, monkeypatch, -1e-3, 0.8e-3)
