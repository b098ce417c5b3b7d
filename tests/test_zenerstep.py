import os

import pytest

from bench import zenerstep as zs

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_known_answer_from_a_tt_run():
    # the zener voltage rises 8.78 mV without passing its final value, and falls back the same way
    lines = dict(line.split(" = ") for line in zs.report(read("zener_log_tt.txt")))
    assert float(lines["zener_step_mv_up"]) == pytest.approx(8.78, abs=0.01)
    assert float(lines["zener_step_mv_down"]) == pytest.approx(-8.78, abs=0.01)
    assert float(lines["zener_overshoot_pct"]) == 0


def test_overshoot_of_a_rising_and_a_falling_edge():
    # 10 mV up to 1.01 V, peak 1.012 V: 20 %; the low extreme is the start and does not count
    assert zs.overshoot_pct(1.000, 1.012, 1.000, 1.010) == pytest.approx(20)
    # 10 mV down to 0.99 V, dip to 0.985 V: 50 %; the high extreme is the start
    assert zs.overshoot_pct(1.000, 1.000, 0.985, 0.990) == pytest.approx(50)
    # the same rising edge read as falling would see no overshoot: the sign is taken from the change
    assert zs.overshoot_pct(1.010, 1.012, 1.000, 1.000) == 0


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_worst_edge_in_either_order(order):
    rows = {"up": "zener_edge up 1.0 1.012 1.0 1.010",          # 20 %
            "down": "zener_edge down 1.010 1.010 0.9995 1.000"}  # 5 %
    text = "\n".join(rows[name] for name in order) + "\n"
    lines = dict(line.split(" = ") for line in zs.report(text))
    assert float(lines["zener_overshoot_pct"]) == pytest.approx(20)
    rows["down"] = "zener_edge down 1.010 1.010 0.997 1.000"     # 30 %
    text = "\n".join(rows[name] for name in order) + "\n"
    lines = dict(line.split(" = ") for line in zs.report(text))
    assert float(lines["zener_overshoot_pct"]) == pytest.approx(30)


def test_garbled_or_missing_input_fails():
    good = read("zener_log_tt.txt")
    bad = [good.replace("zener_edge down", "zener_edge sideways"),   # an unknown edge
           good.split("\n")[0] + "\n",                                # one edge missing
           good + good.split("\n")[0] + "\n",                         # an edge twice
           good.replace("1.39101 1.38223 1.39101", "1.39101 1.38223"),   # a field missing
           good.replace("1.39101", "nan"),
           "zener_edge up 1.0 1.0 1.0 1.0\nzener_edge down 1.0 1.0 1.0 1.0\n"]   # the step never arrived
    for text in bad:
        with pytest.raises(zs.MeasureError):
            zs.report(text)
    with pytest.raises(zs.MeasureError):
        zs.overshoot_pct(1.000, 1.005, 1.000, 1.010)                # a peak below the final value
    assert zs.main([os.path.join(CASES, "no_such_log.txt")]) == 1
