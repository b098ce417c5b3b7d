import os

import pytest

from bench import bufstep as bs

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def log(edges, vcm=None):
    """edges: {(block, direction): (final, extreme)}; every other edge settles without overshoot."""
    lines = []
    for block in range(bs.BLOCKS):
        level = round(0.2 + 0.4 * block, 3)
        top = round(level + 0.02, 3)
        up = edges.get((block, "up"), (top, top))
        down = edges.get((block, "down"), (level, level))
        lines += [f"buf_step_edge {block} up {up[0]} {up[1]}", f"buf_step_edge {block} down {down[0]} {down[1]}"]
    vcm = vcm or {"up": "1.25 1.26 1.25 11.1e-6 12.4e-6", "down": "1.25 1.25 1.24 13.9e-6 12.6e-6"}
    lines += [f"buf_step_vcm {d} {vcm[d]}" for d in bs.DIRECTIONS]
    return "\n".join(lines) + "\n"


def figures(text):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in bs.report(text)))


def test_known_answer_from_a_tt_run():
    # the -20 mV step at VDD-0.2 V dips to 3.09814 V against a final 3.1 V: 9.3 %, the largest of the twelve
    f = figures(read("bufstep_log_tt.txt"))
    assert f["overshoot_down_pct_5"] == pytest.approx(9.3)
    assert f["overshoot_up_pct_5"] == pytest.approx(0.65)
    assert f["overshoot_pct"] == pytest.approx(9.3)
    # vcm is kicked 276.6 mV up and 83.6 mV down and does not swing back past its final value
    assert f["vcm_kick_up_mv"] == pytest.approx(276.57)
    assert f["vcm_kick_down_mv"] == pytest.approx(83.6)
    assert f["vcm_overshoot_pct"] == 0


def test_step_overshoot_up_and_down():
    # 20 mV steps: 2 mV beyond the final value is 10 %, either way; a step that stays short of it counts as 0
    assert bs.step_overshoot_pct("up", 1.27, 1.272) == pytest.approx(10)
    assert bs.step_overshoot_pct("down", 1.25, 1.248) == pytest.approx(10)
    assert bs.step_overshoot_pct("up", 1.27, 1.269) == 0
    # read with the wrong direction, the same numbers give no overshoot: the sign follows the edge
    assert bs.step_overshoot_pct("down", 1.27, 1.272) == 0


@pytest.mark.parametrize("up_pct, down_pct", [(15, 20), (20, 15)])
def test_largest_overshoot_whichever_edge_holds_it(up_pct, down_pct):
    edges = {(1, "up"): (0.62, 0.62 + up_pct * 2e-4), (4, "down"): (1.8, 1.8 - down_pct * 2e-4)}
    f = figures(log(edges))
    assert f["overshoot_pct"] == pytest.approx(20)
    assert f["overshoot_up_pct_1"] == pytest.approx(up_pct)
    assert f["overshoot_down_pct_4"] == pytest.approx(down_pct)


def test_vcm_overshoot():
    # up: 10 mV above the final value at 11.1 us, then 4 mV below it later: 40 %
    assert bs.vcm_overshoot_pct(1.25, 1.26, 1.246, 11.1e-6, 11.3e-6) == pytest.approx(40)
    # the opposite extreme before the first peak is no overshoot
    assert bs.vcm_overshoot_pct(1.25, 1.26, 1.246, 11.3e-6, 11.1e-6) == 0
    # a larger dip first, then 2 mV above: 20 %
    assert bs.vcm_overshoot_pct(1.25, 1.252, 1.24, 12.9e-6, 12.6e-6) == pytest.approx(20)
    f = figures(log({}, {"up": "1.25 1.26 1.246 11.1e-6 11.3e-6", "down": "1.25 1.252 1.24 12.9e-6 12.6e-6"}))
    assert f["vcm_overshoot_pct"] == pytest.approx(40)
    assert f["vcm_kick_up_mv"] == pytest.approx(10)
    assert f["vcm_kick_down_mv"] == pytest.approx(10)


def test_garbled_or_missing_input_fails():
    good = log({})
    bad = [good.replace("buf_step_edge 3 down", "buf_step_edge 3 sideways"),
           "\n".join(line for line in good.split("\n") if not line.startswith("buf_step_edge 5 up")),
           good + "buf_step_edge 0 up 0.22 0.22\n",
           good.replace("buf_step_edge 2 up 1.02 1.02", "buf_step_edge 2 up 1.02"),
           good.replace("buf_step_edge 2 up 1.02 1.02", "buf_step_edge 2 up nan 1.02"),
           "\n".join(line for line in good.split("\n") if not line.startswith("buf_step_vcm down"))]
    assert "buf_step_edge 2 up 1.02 1.02" in good
    for text in bad:
        with pytest.raises(bs.MeasureError):
            bs.report(text)
    with pytest.raises(bs.MeasureError):
        bs.vcm_overshoot_pct(1.25, 1.24, 1.23, 11.1e-6, 11.3e-6)     # extremes both below the final value
    assert bs.main([os.path.join(CASES, "no_such_log.txt")]) == 1
