"""Short tests of the trim bench's measurement code (bench/trimstat.py) and of its run checks (bench/trim.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import trimstat as ts  # noqa: E402
import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_threshold_known_answer_from_a_log():
    # code 10000 of a tt run: highest q = 0 at +0.501403 mV, lowest q = 1 at +0.562352 mV
    decs = ts.parse_decisions(read("trim_cmp_log.txt"))
    assert sorted(decs) == [16, 17]
    assert len(decs[16]) == 10 and len(decs[17]) == 6
    thr, width = ts.threshold(decs[16], 1.2)
    assert thr == pytest.approx(0.5318775e-3, abs=1e-9)     # a factor of 2 or a sign would be far off
    assert width == pytest.approx(0.060949e-3, abs=1e-9)
    thr17, _ = ts.threshold(decs[17], 1.2)
    assert thr17 - thr == pytest.approx(1.40e-3, abs=0.01e-3)  # one step, and the threshold rises with the code


def test_threshold_reads_q_from_lvldn_polarity():
    # compb low means q = 1: read the other way round, the same decisions are not monotonic
    decs = ts.parse_decisions(read("trim_cmp_log.txt"))[16]
    flipped = [(i, a, v, 1.2 - c, t) for i, a, v, c, t in decs]
    with pytest.raises(ts.MeasureError):
        ts.threshold(flipped, 1.2)
    # a wrong DVDD puts 1.2 V at half scale: no decision
    with pytest.raises(ts.MeasureError):
        ts.threshold(decs, 2.4)


def test_threshold_fails_without_bracket_or_when_wide():
    d = [(0, 0, 1e-3, 0.0, 0), (1, 0, 2e-3, 0.0, 0)]           # q = 1 everywhere
    with pytest.raises(ts.MeasureError):
        ts.threshold(d, 1.2)
    d = [(0, 0, 1e-3, 1.2, 0), (1, 0, 2e-3, 0.0, 0)]           # bracket 1 mV
    with pytest.raises(ts.MeasureError):
        ts.threshold(d, 1.2)
    d = [(0, 0, 1.5e-3, 1.2, 0), (1, 0, 1.0e-3, 0.0, 0)]       # q = 0 above q = 1
    with pytest.raises(ts.MeasureError):
        ts.threshold(d, 1.2)


def test_values_and_taps_from_a_log():
    vals = ts.parse_values(read("trim_cmp_log.txt"))
    taps = [ts.need(vals, f"tap{k}") for k in range(33)]
    assert taps[0] == pytest.approx(1.14594)
    assert taps[32] == pytest.approx(1.10211)
    assert ts.need(vals, "cmp_done") == 1
    dif = ts.tap_differences(taps)
    assert dif[16] == pytest.approx(0.0, abs=1e-12)
    assert dif[0] == pytest.approx(1.10211 - 1.14594)          # vb - va = T32 - T0 at 00000: negative
    assert dif[31] == pytest.approx(taps[1] - taps[31])


def test_garbled_log_fails():
    text = read("trim_cmp_log_garbled.txt")
    with pytest.raises(ts.MeasureError):
        ts.parse_decisions(text)                               # a decision line cut by a status message
    with pytest.raises(ts.MeasureError):
        ts.need(ts.parse_values(text), "cmp_done")             # the run did not finish
    with pytest.raises(ts.MeasureError):
        ts.need(ts.parse_values(""), "offset_fe_v")            # an empty output


def test_check_log():
    good = "simulation interrupted\ndoAnalyses: pause requested\ntap0 = 1.1\n"
    trim.check_log(good, 0)                                    # the search's own stops are no failure
    with pytest.raises(ts.MeasureError):
        trim.check_log(good, 1)
    with pytest.raises(ts.MeasureError):
        trim.check_log("doAnalyses: TRAN:  Timestep too small; time = 9.776e-07", 0)
    with pytest.raises(ts.MeasureError):
        trim.check_log("Error: no such vector xcmp.q\n", 0)


def test_step_stats_picks_the_worst_in_both_orders():
    base = [k * 1.4e-3 for k in range(32)]
    t = list(base)
    t[20] += 0.3e-3                          # step 19->20 is 1.7 mV, step 20->21 is 1.1 mV
    smax, kmax, smin, kmin = ts.step_stats(t)
    assert (kmax, kmin) == (19, 20)
    assert smax == pytest.approx(1.7e-3) and smin == pytest.approx(1.1e-3)
    t = list(base)
    t[5] -= 0.3e-3                           # the other way round: step 4->5 small, 5->6 large
    smax, kmax, smin, kmin = ts.step_stats(t)
    assert (kmax, kmin) == (5, 4)
    t = list(base)
    t[16] = t[15] - 0.1e-3                   # a threshold that falls at the carry shows as a negative step
    assert ts.step_stats(t)[2] < 0
    with pytest.raises(ts.MeasureError):
        ts.step_stats(base[:31])


def test_offset_over_range_sign_and_smaller_excursion():
    t = [(k - 16) * 1.4e-3 for k in range(32)]                 # up 21.0 mV, down 22.4 mV
    assert ts.offset_over_range(2.1e-3, t) == pytest.approx(0.1)
    assert ts.offset_over_range(-2.1e-3, t) == pytest.approx(-0.1)
    t2 = [-x for x in reversed(t)]                             # up 22.4 mV, down 21.0 mV: still 21.0
    assert ts.offset_over_range(2.1e-3, t2) == pytest.approx(0.1)
    with pytest.raises(ts.MeasureError):
        ts.offset_over_range(1e-3, list(reversed(t)))          # a trim that runs the wrong way


def test_interpolation_and_gain():
    dv = 1.4e-3
    taps = [1.2 - k * dv for k in range(33)]
    dif = ts.tap_differences(taps)
    assert dif[17] == pytest.approx(2 * dv)
    thr = {k: 0.5e-3 + 0.5 * dif[k] for k in (0, 15, 16, 17, 31)}
    g, t0, res = ts.fit_gain(thr, dif)
    assert g == pytest.approx(0.5) and t0 == pytest.approx(0.5e-3) and res == pytest.approx(0, abs=1e-12)
    t = ts.thresholds_all(thr, dif)
    assert t[8] == pytest.approx(0.5e-3 + (8 - 16) * dv)
    assert t[24] == pytest.approx(0.5e-3 + (24 - 16) * dv)
    del thr[0]
    with pytest.raises(ts.MeasureError):
        ts.thresholds_all(thr, dif)                            # no extrapolation past the searched codes


def test_plan_cycles_and_deck():
    cyc = trim.cycles(trim.PLAN)
    assert len(cyc) == len(trim.PLAN) + sum(p[3] for p in trim.PLAN)
    assert [c for k, c, _ in cyc if k == "s"] == [16, 17, 15, 31, 0]
    text = trim.deck_cmp("h.sp", "n.sp", "", 1.2, trim.PLAN)
    # one stop to read each decision and one before each ck; the trim code of each sampled code is set
    n_dec = sum(p[3] for p in trim.PLAN)
    assert text.count('echo "dec ') == n_dec
    assert text.count("stop when time >") == 1 + len(cyc) + n_dec
    assert "alter @vt4[pulse] = [ 1.2 0 " in text and "alter @vt0[pulse] = [ 0 1.2 " in text


def test_main_fails_without_its_environment(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD"):
        monkeypatch.delenv(k, raising=False)
    assert trim.main([]) != 0


def test_run_solvers_falls_back_then_fails(monkeypatch):
    calls = []

    def solves_only_with(marker):
        """A stand-in for run() that stops with 'timestep too small' unless the deck holds marker."""
        def fake_run(d, name, text):
            calls.append((name, text))
            if marker not in text:
                raise ts.MeasureError("ngspice: 'timestep too small' (x)")
            return "ok", 1.0
        return fake_run

    for marker, names in (("vntol", ["fe", "fe_s1"]), ("optran 1 1 1 1n ", ["fe", "fe_s1", "fe_s2"])):
        calls.clear()
        monkeypatch.setattr(trim, "run", solves_only_with(marker))
        out, _ = trim.run_solvers("/nonexistent", "fe", lambda sv: "deck\n" + sv)
        assert out == "ok" and [c[0] for c in calls] == names
        assert all("optran" in c[1] for c in calls)

    def always_fails(d, name, text):
        raise ts.MeasureError("ngspice exited 1 (x)")

    monkeypatch.setattr(trim, "run", always_fails)
    with pytest.raises(ts.MeasureError):
        trim.run_solvers("/nonexistent", "fe", lambda sv: "deck\n" + sv)
