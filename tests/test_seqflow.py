import os

import pytest

from bench import seqflow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_slacks_of_each_corner():
    assert seqflow.corner_slacks(read("seqflow_slow.rpt"), "slow") == (pytest.approx(13.529), pytest.approx(0.377))
    assert seqflow.corner_slacks(read("seqflow_fast.rpt"), "fast") == (pytest.approx(14.237), pytest.approx(0.130))


def test_negative_slack_keeps_its_sign():
    setup, hold = seqflow.corner_slacks(read("seqflow_negative.rpt"), "slow")
    assert setup == pytest.approx(-0.971)
    assert hold == pytest.approx(-1.045)


def test_worst_corner_in_either_order():
    assert seqflow.worst({"slow": 13.529, "fast": 14.237}) == ("slow", 13.529)
    assert seqflow.worst({"slow": 14.237, "fast": 13.529}) == ("fast", 13.529)
    assert seqflow.worst({"slow": 0.377, "fast": -0.2}) == ("fast", -0.2)
    assert seqflow.worst({"slow": -0.2, "fast": 0.377}) == ("slow", -0.2)


def test_worst_of_the_real_reports():
    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        setup[corner], hold[corner] = seqflow.corner_slacks(read(f"seqflow_{corner}.rpt"), corner)
    assert seqflow.worst(setup) == ("slow", pytest.approx(13.529))
    assert seqflow.worst(hold) == ("fast", pytest.approx(0.130))


def test_route_violations_after_the_last_iteration():
    assert seqflow.route_violations(read("seqflow_route.log")) == 0
    assert seqflow.route_violations(read("seqflow_route_open.log")) == 5


def test_report_of_another_corner_fails():
    with pytest.raises(seqflow.MeasureError):
        seqflow.corner_slacks(read("seqflow_fast.rpt"), "slow")
    swapped = read("seqflow_slow.rpt").replace("corner slow", "corner fast", 1)
    with pytest.raises(seqflow.MeasureError):
        seqflow.corner_slacks(swapped, "fast")


def test_garbled_or_missing_report_fails():
    with pytest.raises(seqflow.MeasureError):
        seqflow.corner_slacks(read("seqflow_garbled.rpt"), "slow")
    with pytest.raises(seqflow.MeasureError):
        seqflow.corner_slacks("", "slow")
    no_hold = "\n".join(line for line in read("seqflow_slow.rpt").splitlines() if "slack min" not in line)
    with pytest.raises(seqflow.MeasureError):
        seqflow.corner_slacks(no_hold, "slow")
    unconstrained = read("seqflow_slow.rpt").replace("worst slack max 13.529", "worst slack max INF")
    with pytest.raises(seqflow.MeasureError):
        seqflow.corner_slacks(unconstrained, "slow")
    with pytest.raises(seqflow.MeasureError):
        seqflow.read(os.path.join(CASES, "seqflow_none.rpt"))
    with pytest.raises(seqflow.MeasureError):
        seqflow.worst({})


def test_unfinished_or_empty_route_log_fails():
    with pytest.raises(seqflow.MeasureError):
        seqflow.route_violations(read("seqflow_route_unfinished.log"))
    with pytest.raises(seqflow.MeasureError):
        seqflow.route_violations("")


def test_die_area_known_answer():
    assert seqflow.die_area_um2(read("seqflow_final.def")) == pytest.approx(165.155 * 120.0)


def test_die_area_scales_with_the_units():
    text = read("seqflow_final.def").replace("MICRONS 1000", "MICRONS 2000")
    assert seqflow.die_area_um2(text) == pytest.approx(165.155 * 120.0 / 4)


def test_die_area_garbled_or_missing_fails():
    with pytest.raises(seqflow.MeasureError):
        seqflow.die_area_um2(read("seqflow_final_garbled.def"))
    with pytest.raises(seqflow.MeasureError):
        seqflow.die_area_um2(read("seqflow_final.def").replace("UNITS DISTANCE MICRONS 1000 ;\n", ""))
