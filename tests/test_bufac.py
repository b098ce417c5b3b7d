import os

import pytest

from bench import bufac

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def log(mid, rows):
    lines = [f"buf_ac_mid_v {mid}"]
    for k, (cm, ugf, pm, dcg) in enumerate(rows):
        lines.append(f"buf_ac_point {cm} {ugf} {pm} {dcg} 30.0 {100 + k} {100 + k} ac{k + 1}")
    return "\n".join(lines) + "\n"


def figures(text):
    return bufac.figures(*bufac.parse_points(text))


def test_known_answer_from_a_tt_run():
    f = figures(read("bufac_log_tt.txt"))
    assert f["ugf_mid_mhz"] == pytest.approx(23.3935)
    assert f["ugf_dev_pct"] == pytest.approx((26.8082 / 23.3935 - 1) * 100)   # 14.60 %, at the upper transition
    assert f["ugf_dev_cm_v"] == pytest.approx(2.7)
    assert f["pm_deg"] == pytest.approx(70.3921)
    assert f["pm_cm_v"] == pytest.approx(3.0)
    assert f["dc_gain_db_min"] == pytest.approx(86.2342)
    assert f["a2_low_db"] == pytest.approx(20.2655)
    assert f["a2_high_db"] == pytest.approx(20.7438)
    assert f["iq_min_ua"] == pytest.approx(119.78)
    assert f["iq_max_ua"] == pytest.approx(221.118)
    assert f["tau_max_ns"] == pytest.approx(1e3 / (2 * 3.141592653589793 * 20.7305))


@pytest.mark.parametrize("reverse", [False, True])
def test_ugf_spread_takes_the_larger_side_in_either_order(reverse):
    below = [(0.5, 17e6, 70, 90), (1.0, 20e6, 80, 95), (2.0, 22e6, 75, 99)]     # 15 % below, 10 % above
    above = [(0.5, 18e6, 70, 90), (1.0, 20e6, 80, 95), (2.0, 23e6, 75, 99)]     # 10 % below, 15 % above
    for rows, cm in ((below, 0.5), (above, 2.0)):
        rows = rows[::-1] if reverse else rows
        f = figures(log(1.0, rows))
        assert f["ugf_dev_pct"] == pytest.approx(15.0)
        assert f["ugf_dev_cm_v"] == pytest.approx(cm)
        assert f["ugf_mid_mhz"] == pytest.approx(20.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_phase_margin_and_dc_gain_in_either_order(reverse):
    rows = [(0.1, 20e6, 60, 85), (1.6, 20e6, 70, 100), (2.4, 20e6, 65, 81), (3.0, 20e6, 62, 50)]
    f = figures(log(1.6, rows[::-1] if reverse else rows))
    assert f["pm_deg"] == pytest.approx(60)
    assert f["pm_cm_v"] == pytest.approx(0.1)
    # 3.0 V is above the DC gain's range; 2.4 V is its last point
    assert f["dc_gain_db_min"] == pytest.approx(81)
    assert f["dc_gain_cm_v"] == pytest.approx(2.4)


def test_report_prints_every_figure_once():
    lines = bufac.report(read("bufac_log_tt.txt"))
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    assert "ugf_dev_pct" in names and "pm_deg" in names and "dc_gain_db_min" in names
    assert "pm_deg_0v1" in names and "pm_deg_3v2" in names
    assert bufac.tag(2.4) == "2v4" and bufac.tag(0.1) == "0v1" and bufac.tag(3.0) == "3v0"


def test_garbled_or_missing_input_fails():
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(read("bufac_log_garbled.txt"))                  # a nan DC gain
    good = read("bufac_log_tt.txt")
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace("buf_ac_mid_v 1.6\n", ""))          # no mid-range line
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace("buf_ac_mid_v 1.6", "buf_ac_mid_v 1.7"))   # mid not among the points
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace(" ac9\n", " ac8\n"))                # an AC run that did not happen
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace("88.8039 86.2342", "88.8039"))     # a field missing
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(log(1.0, [(1.0, 20e6, 80, 95), (2.0, 22e6, 75, 99)]))   # too few points
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(log(1.0, [(0.5, 0, 80, 95), (1.0, 20e6, 80, 95), (2.0, 22e6, 75, 99)]))
    assert bufac.main([os.path.join(CASES, "no_such_log.txt")]) == 1
    assert bufac.main([os.path.join(CASES, "bufac_log_garbled.txt")]) == 1
