import cmath
import math
import os
import re

import pytest

from bench import bufac

CASES = os.path.join(os.path.dirname(__file__), "cases")
TB = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tb")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class Loop:
    """A two-pole amplifier a(s) that drives Zi = Ri || Ci at inn through Zo = Ro: its loop gain is
    a Zi / (Zi + Zo), while -v(out)/v(inn) under a voltage injection reads a + Zo / Zi."""

    def __init__(self, a0=1e4, p1=1.5e3, p2=2e7, ri=2e3, ci=2e-12, ro=500):
        self.a0, self.p1, self.p2, self.ri, self.ci, self.ro = a0, p1, p2, ri, ci, ro

    def parts(self, f):
        s = 2j * math.pi * f
        a = self.a0 / ((1 + s / (2 * math.pi * self.p1)) * (1 + s / (2 * math.pi * self.p2)))
        zi = self.ri / (1 + s * self.ri * self.ci)
        return a, zi, self.ro

    def gain(self, f):
        a, zi, zo = self.parts(f)
        return a * zi / (zi + zo)

    def responses(self, f):
        a, zi, zo = self.parts(f)
        vinn = 1 / (1 + a + zo / zi)
        v = 1 / (1 / zi + (1 + a) / zo)
        return vinn - 1, vinn, -v / zi

    def exact(self):
        low, high = 1e5, 1e9
        for _ in range(200):
            f = math.sqrt(low * high)
            low, high = (f, high) if abs(self.gain(f)) > 1 else (low, f)
        return f, 180 + math.degrees(cmath.phase(self.gain(f)))


def frequencies(start):
    count = round(20 * math.log10(1e9 / start))
    return [start * 10 ** (k / 20) for k in range(count + 1)]


def rows(cm, loop, start, flip=False):
    lines = []
    for f in frequencies(start):
        if start < bufac.BAND_HZ and f != start and f < bufac.BAND_HZ * 0.999:
            continue
        vout, vinn, iinj = loop.responses(f)
        if flip:
            iinj = -iinj
        lines.append(f"buf_ac_gain {cm} {f:.6g} {vout.real:.9g} {vout.imag:.9g} {vinn.real:.9g} {vinn.imag:.9g} "
                     f"{iinj.real:.9g} {iinj.imag:.9g}")
    return lines


def log(mid, base, fine=(), flip=False):
    """A deck's log: base and fine are (cm, loop) pairs, each point line carrying the loop's exact figures."""
    lines = [f"buf_ac_mid_v {mid}"]
    plot = 0
    for k, (cm, loop) in enumerate(base):
        ugf, pm = loop.exact()
        lines += rows(cm, loop, 1, flip)
        lines.append(f"buf_ac_point {cm} {ugf:.6g} {pm:.6g} 30.0 {100 + k} {100 + k} ac{plot + 1} ac{plot + 2}")
        plot += 2
    for cm, loop in fine:
        ugf, pm = loop.exact()
        lines += rows(cm, loop, 1e6, flip)
        lines.append(f"buf_ac_fine {cm} {ugf:.6g} {pm:.6g} ac{plot + 1} ac{plot + 2}")
        plot += 2
    return "\n".join(lines) + "\n"


THREE = [(0.5, Loop(a0=8e3)), (1.0, Loop()), (2.0, Loop(p2=3e7))]


def record(cm, ugf, pm, dcg=90, a2=30, iq=100):
    return dict(cm=cm, ugf=ugf, pm=pm, dc_gain=dcg, a2=a2, iqp=iq, iqn=iq)


def test_double_injection_gives_the_closed_form_loop_gain():
    loop = Loop()
    for f in (1.0, 1e6, 2.3e7, 1e8):
        assert bufac.loop_gain(*loop.responses(f)) == pytest.approx(loop.gain(f), rel=1e-9)
    # the voltage injection alone reads a + Zo/Zi, far from the loop gain at the UGF
    ugf, pm = loop.exact()
    vout, vinn, _ = loop.responses(ugf)
    assert abs(math.degrees(cmath.phase(-vout / vinn)) + 180 - pm) > 5


def test_known_answer_of_a_two_pole_loop():
    mid, base, fine = bufac.parse_points(log(1.0, THREE, [(1.5, Loop(p2=2.5e7))]))
    for p, (_, loop) in zip(base + fine, THREE + [(1.5, Loop(p2=2.5e7))]):
        ugf, pm = loop.exact()
        assert p["ugf"] == pytest.approx(ugf, rel=2e-3)
        assert p["pm"] == pytest.approx(pm, abs=0.1)
    assert 45 < base[1]["pm"] < 60 and 1e7 < base[1]["ugf"] < 2e7
    assert base[1]["dc_gain"] == pytest.approx(20 * math.log10(1e4 * 2e3 / 2.5e3), abs=1e-3)
    assert base[0]["dc_gain"] == pytest.approx(20 * math.log10(8e3 * 2e3 / 2.5e3), abs=1e-3)


def test_known_answer_from_a_fast_run():
    # three points of the former core at ff, 2.7 V, 125 C; ngspice's own measures read 17.1924 MHz and
    # 61.1047 deg at 1.3 V, and -v(out)/v(inn) at 1 Hz reads 99.2045 dB
    mid, base, fine = bufac.parse_points(read("bufac_log_fast.txt"))
    assert mid == pytest.approx(1.2)
    assert [p["cm"] for p in base] == [1.2, 1.3, 1.4] and not fine
    assert base[1]["ugf"] == pytest.approx(17.1924e6, rel=2e-3)
    assert base[1]["pm"] == pytest.approx(61.1047, abs=0.05)
    assert base[1]["dc_gain"] == pytest.approx(99.2045, abs=0.01)
    assert base[1]["a2"] == pytest.approx(40.6453) and base[1]["iqp"] == pytest.approx(112.527)


def test_a_current_of_the_wrong_sign_fails_against_the_deck():
    with pytest.raises(bufac.MeasureError):
        bufac.parse_points(log(1.0, THREE, flip=True))


@pytest.mark.parametrize("reverse", [False, True])
def test_ugf_spread_takes_the_larger_side_in_either_order(reverse):
    below = [record(0.5, 17e6, 70), record(1.0, 20e6, 80), record(2.0, 22e6, 75)]     # 15 % below, 10 % above
    above = [record(0.5, 18e6, 70), record(1.0, 20e6, 80), record(2.0, 23e6, 75)]     # 10 % below, 15 % above
    for base, cm in ((below, 0.5), (above, 2.0)):
        f = bufac.figures(1.0, base[::-1] if reverse else base, [])
        assert f["ugf_dev_pct"] == pytest.approx(15.0)
        assert f["ugf_dev_cm_v"] == pytest.approx(cm)
        assert f["ugf_mid_mhz"] == pytest.approx(20.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_fine_points_hold_the_worst_ugf_and_the_least_phase_margin(reverse):
    base = [record(0.5, 17.6e6, 70, iq=100), record(1.0, 20e6, 80, dcg=95, iq=130), record(2.0, 21e6, 75, a2=33)]
    fine = [record(0.51, 17.4e6, 72), record(1.51, 23.2e6, 64), record(1.52, 22e6, 62), record(1.53, 21e6, 65)]
    if reverse:
        base, fine = base[::-1], fine[::-1]
    f = bufac.figures(1.0, base, fine)
    assert f["ugf_dev_pct"] == pytest.approx(16.0)
    assert f["ugf_dev_cm_v"] == pytest.approx(1.51)
    assert f["pm_deg"] == pytest.approx(62)
    assert f["pm_cm_v"] == pytest.approx(1.52)
    assert f["ugf_min_mhz"] == pytest.approx(17.6) and f["ugf_max_mhz"] == pytest.approx(21.0)
    assert f["dc_gain_db_min"] == pytest.approx(90)
    assert f["a2_low_db"] == pytest.approx(30) and f["a2_high_db"] == pytest.approx(33)
    assert f["iq_min_ua"] == pytest.approx(100) and f["iq_max_ua"] == pytest.approx(130)
    assert f["fine_points"] == 4


@pytest.mark.parametrize("reverse", [False, True])
def test_a_base_point_beyond_every_fine_point_stays_the_worst(reverse):
    base = [record(0.5, 16e6, 60), record(1.0, 20e6, 80), record(2.0, 22e6, 75)]      # 20 % below, 60 deg
    fine = [record(0.51, 16.4e6, 61), record(1.99, 23.8e6, 74)]                       # 18 % below, 19 % above
    if reverse:
        base, fine = base[::-1], fine[::-1]
    f = bufac.figures(1.0, base, fine)
    assert f["ugf_dev_pct"] == pytest.approx(20.0)
    assert f["ugf_dev_cm_v"] == pytest.approx(0.5)
    assert f["pm_deg"] == pytest.approx(60)
    assert f["pm_cm_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_phase_margin_and_dc_gain_in_either_order(reverse):
    base = [record(0.1, 20e6, 60, dcg=85), record(1.6, 20e6, 70, dcg=100), record(2.4, 20e6, 65, dcg=81),
            record(3.0, 20e6, 62, dcg=50)]
    f = bufac.figures(1.6, base[::-1] if reverse else base, [])
    assert f["pm_deg"] == pytest.approx(60)
    assert f["pm_cm_v"] == pytest.approx(0.1)
    # 3.0 V is above the DC gain's range; 2.4 V is its last point
    assert f["dc_gain_db_min"] == pytest.approx(81)
    assert f["dc_gain_cm_v"] == pytest.approx(2.4)


def test_report_prints_every_figure_once():
    lines = bufac.report(read("bufac_log_fast.txt"))
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    assert "ugf_dev_pct" in names and "pm_deg" in names and "dc_gain_db_min" in names
    assert "pm_deg_1v3" in names and "ugf_mhz_1v2" in names and "dc_gain_db_1v4" in names
    assert bufac.tag(2.4) == "2v4" and bufac.tag(0.1) == "0v1" and bufac.tag(3.0) == "3v0"


def test_base_points_closer_than_the_names_fail():
    with pytest.raises(bufac.MeasureError):
        bufac.report(log(1.0, [(0.5, Loop()), (0.52, Loop()), (1.0, Loop())]))


def test_garbled_or_missing_input_fails():
    good = log(1.0, THREE, [(1.5, Loop())])
    assert bufac.parse_points(good)
    first_row = re.search(r"^buf_ac_gain 1\.0 1 .*$", good, re.M).group(0)
    row_at_1mhz = re.search(r"^buf_ac_gain 1\.0 1e\+06 .*$", good, re.M).group(0)
    point = re.search(r"^buf_ac_point 1\.0 .*$", good, re.M).group(0)
    fine = re.search(r"^buf_ac_fine .*$", good, re.M).group(0)
    bad = [
        good.replace("buf_ac_mid_v 1.0\n", ""),                                  # no mid-range line
        good.replace("buf_ac_mid_v 1.0", "buf_ac_mid_v 1.05"),                   # mid not among the points
        good.replace(" ac4\n", " ac3\n"),                                        # an AC run that did not happen
        good.replace(point, point.rsplit(" ", 1)[0]),                           # a field missing
        good.replace(first_row, first_row.rsplit(" ", 1)[0] + " nan"),          # a nan response
        good.replace(first_row + "\n", ""),                                      # no DC row
        good.replace(row_at_1mhz + "\n", "") + row_at_1mhz + "\n",               # rows out of order
        good.replace(fine, ""),                                                  # rows without a point line
        good.replace(fine, fine.replace("buf_ac_fine 1.5 ", "buf_ac_fine 1.0 ")),   # a CM repeats
        good.replace(fine, fine.replace("buf_ac_fine 1.5 ", "buf_ac_fine 1.6 ")),   # a point without rows
        log(1.0, THREE, [(2.5, Loop())]),                                        # a fine point outside
        log(1.0, THREE[1:]),                                                     # too few points
        log(1.0, [(0.5, Loop(a0=30)), (1.0, Loop()), (2.0, Loop())]),            # no UGF above 1 MHz
        log(1.0, [(0.5, Loop(a0=1e7)), (1.0, Loop()), (2.0, Loop())]),           # no UGF below 1 GHz
    ]
    for text in bad:
        with pytest.raises(bufac.MeasureError):
            bufac.parse_points(text)
    assert bufac.main([os.path.join(CASES, "no_such_log.txt")]) == 1
    assert bufac.main([os.path.join(CASES, "bufac_log_garbled.txt")]) == 1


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
