import os
import re

import pytest

from bench import bufac

CASES = os.path.join(os.path.dirname(__file__), "cases")
TB = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tb")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def log(mid, rows, fine=()):
    lines = [f"buf_ac_mid_v {mid}"]
    for k, (cm, ugf, pm, dcg) in enumerate(rows):
        lines.append(f"buf_ac_point {cm} {ugf} {pm} {dcg} 30.0 {100 + k} {100 + k} ac{k + 1}")
    for k, (cm, ugf, pm) in enumerate(fine):
        lines.append(f"buf_ac_fine {cm} {ugf} {pm} ac{len(rows) + k + 1}")
    return "\n".join(lines) + "\n"


def figures(text):
    return bufac.figures(*bufac.parse_points(text))


def reversed_lines(text):
    return "\n".join(text.splitlines()[::-1]) + "\n"


def test_known_answer_from_a_tt_run():
    f = figures(read("bufac_log_tt.txt"))
    assert f["ugf_mid_mhz"] == pytest.approx(23.4589)
    assert f["ugf_dev_pct"] == pytest.approx((28.2777 / 23.4589 - 1) * 100)    # 20.54 %, a fine point
    assert f["ugf_dev_cm_v"] == pytest.approx(0.55)
    assert f["pm_deg"] == pytest.approx(68.1562)                                # a fine point, 3.1 V has 68.1563
    assert f["pm_cm_v"] == pytest.approx(3.11)
    assert f["dc_gain_db_min"] == pytest.approx(86.2373)
    assert f["dc_gain_cm_v"] == pytest.approx(0.1)
    assert f["a2_low_db"] == pytest.approx(20.2681)
    assert f["a2_high_db"] == pytest.approx(20.7581)
    assert f["iq_min_ua"] == pytest.approx(119.891)
    assert f["iq_max_ua"] == pytest.approx(224.328)
    assert f["ugf_min_mhz"] == pytest.approx(20.3933)
    assert f["ugf_max_mhz"] == pytest.approx(26.4644)                          # base points only
    assert f["tau_max_ns"] == pytest.approx(1e3 / (2 * 3.141592653589793 * 20.3933))
    assert f["fine_points"] == 72


@pytest.mark.parametrize("reverse", [False, True])
def test_fine_points_hold_the_worst_ugf_and_the_least_phase_margin(reverse):
    text = read("bufac_log_fine.txt")
    f = figures(reversed_lines(text) if reverse else text)
    assert f["ugf_mid_mhz"] == pytest.approx(20.0)
    assert f["ugf_dev_pct"] == pytest.approx(16.0)      # +16 % at 1.51 V against -13 % at 0.51 V and -12 % at 2 V
    assert f["ugf_dev_cm_v"] == pytest.approx(1.51)
    assert f["pm_deg"] == pytest.approx(62)             # 62 deg at 1.52 V against 64 and 65 deg beside it
    assert f["pm_cm_v"] == pytest.approx(1.52)
    # the base points alone
    assert f["ugf_min_mhz"] == pytest.approx(17.6)
    assert f["ugf_max_mhz"] == pytest.approx(21.0)
    assert f["dc_gain_db_min"] == pytest.approx(90)
    assert f["a2_low_db"] == pytest.approx(30) and f["a2_high_db"] == pytest.approx(33)
    assert f["iq_min_ua"] == pytest.approx(100) and f["iq_max_ua"] == pytest.approx(130)
    assert f["fine_points"] == 4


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
def test_a_base_point_beyond_every_fine_point_stays_the_worst(reverse):
    rows = [(0.5, 16e6, 60, 90), (1.0, 20e6, 80, 95), (2.0, 22e6, 75, 99)]      # 20 % below, 60 deg
    fine = [(0.51, 16.4e6, 61), (1.99, 23.8e6, 74)]                             # 18 % below, 19 % above
    if reverse:
        rows, fine = rows[::-1], fine[::-1]
    f = figures(log(1.0, rows, fine))
    assert f["ugf_dev_pct"] == pytest.approx(20.0)
    assert f["ugf_dev_cm_v"] == pytest.approx(0.5)
    assert f["pm_deg"] == pytest.approx(60)
    assert f["pm_cm_v"] == pytest.approx(0.5)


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
    assert "pm_deg_0v1" in names and "pm_deg_3v2" in names and "ugf_mhz_1v6" in names
    assert len([name for name in names if name.startswith("ugf_mhz_")]) == 32    # base points only
    assert bufac.tag(2.4) == "2v4" and bufac.tag(0.1) == "0v1" and bufac.tag(3.0) == "3v0"


def test_base_points_closer_than_the_names_fail():
    with pytest.raises(bufac.MeasureError):
        bufac.report(log(1.0, [(0.5, 18e6, 70, 90), (0.52, 18e6, 70, 90), (1.0, 20e6, 80, 95)]))


def test_garbled_or_missing_input_fails():
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(read("bufac_log_garbled.txt"))                  # a nan DC gain
    good = read("bufac_log_tt.txt")
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace("buf_ac_mid_v 1.6\n", ""))          # no mid-range line
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace("buf_ac_mid_v 1.6", "buf_ac_mid_v 1.65"))   # mid not among the points
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace(" ac9\n", " ac8\n"))                # an AC run that did not happen
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(good.replace("98.0253 32.0894", "98.0253"))     # a field missing
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(log(1.0, [(1.0, 20e6, 80, 95), (2.0, 22e6, 75, 99)]))   # too few points
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(log(1.0, [(0.5, 0, 80, 95), (1.0, 20e6, 80, 95), (2.0, 22e6, 75, 99)]))
    assert bufac.main([os.path.join(CASES, "no_such_log.txt")]) == 1
    assert bufac.main([os.path.join(CASES, "bufac_log_garbled.txt")]) == 1


@pytest.mark.parametrize("name", ["bufac_log_fine_nan.txt", "bufac_log_fine_repeated_plot.txt",
                                  "bufac_log_fine_outside.txt"])
def test_garbled_fine_points_fail(name):
    assert bufac.parse_points(read("bufac_log_fine.txt"))
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(read(name))
    assert bufac.main([os.path.join(CASES, name)]) == 1


def test_fine_point_on_a_base_point_or_short_of_a_field_fails():
    good = read("bufac_log_fine.txt")
    for bad in (good.replace("buf_ac_fine 0.51 ", "buf_ac_fine 0.5 "),           # a CM repeats
                good.replace("buf_ac_fine 0.51 1.74E+07 72", "buf_ac_fine 0.51 1.74E+07"),
                good.replace("buf_ac_fine 1.51 2.32E+07", "buf_ac_fine 1.51 0")):
        with pytest.raises(bufac.MeasureError):
            bufac.parse_points(bad)


def test_the_start_nodes_match_the_nodesets():
    with open(os.path.join(TB, "buf_ac.spice")) as f:
        deck = f.read().replace("\n+", " ")
    nodesets = re.findall(r"v\((\S+?)\)=\{warm(\d+)\}", deck)
    assert [int(k) for _, k in nodesets] == list(range(1, len(nodesets) + 1))
    listed = []
    for line in re.findall(r"^set nodes = \((.*)\)$", deck, re.M):
        listed += [word for word in line.split() if word != "$nodes"]
    assert listed == [node for node, _ in nodesets]
    declared = re.search(r"^\.param warm=0 (.*)$", deck, re.M).group(1).split()
    assert declared == [f"warm{k}=0" for k in range(1, len(nodesets) + 1)]


def test_each_deck_sets_the_msb_of_the_track_nodesets():
    with open(os.path.join(TB, "track_nodesets.spice")) as f:
        text = f.read()
    assert ".if (track_b9 == 1)" in text and ".else" in text and ".endif" in text
    for name, level in (("buf_ac", 0), ("trim_fe", 1), ("model_track", 1)):
        with open(os.path.join(TB, f"{name}.spice")) as f:
            lines = f.read().splitlines()
        at = lines.index(".include track_nodesets.spice")
        assert f".param track_b9={level}" in lines[:at], name
