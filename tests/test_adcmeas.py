"""Short tests of the adc bench's measurements (bench/adcmeas.py) and of its schedule."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import adcmeas as am  # noqa: E402
import adc  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_code_error_known_answers():
    # 1.25 V is exactly code 512's lower edge: code 512 sits +0.5 LSB above it
    assert am.code_error_lsb(512, 1.25, 2.5) == pytest.approx(0.5, abs=1e-12)
    # centre of code 40 is (40.5) LSB = 0.098877 V
    assert am.code_error_lsb(40, 40.5 * 2.5 / 1024, 2.5) == pytest.approx(0.0, abs=1e-9)
    # a code one below the right one reads -1 LSB more (sign: code low gives a negative error)
    assert am.code_error_lsb(39, 40.5 * 2.5 / 1024, 2.5) == pytest.approx(-1.0, abs=1e-9)
    # a factor of 2 in the LSB would give 40.5 - 20.25: caught
    assert abs(am.code_error_lsb(40, 0.098877, 2.5)) < 0.01


def test_code_error_rejects_bad_input():
    with pytest.raises(am.MeasureError):
        am.code_error_lsb(1024, 1.0, 2.5)
    with pytest.raises(am.MeasureError):
        am.code_error_lsb(-1, 1.0, 2.5)
    with pytest.raises(am.MeasureError):
        am.code_error_lsb(10, 1.0, 0.0)


def test_code_from_bits_order_and_levels():
    # b9 first, b0 last: an asymmetric pattern shows the order
    levels = [1.2, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.2]     # 1000000011 = 515
    assert am.code_from_bits(levels, 1.2) == 515
    assert am.code_from_bits(list(reversed(levels)), 1.2) == 0b1100000001
    with pytest.raises(am.MeasureError):
        am.code_from_bits([0.6] + [0] * 9, 1.2)        # half level: neither 0 nor 1
    with pytest.raises(am.MeasureError):
        am.code_from_bits([0] * 9, 1.2)                # a bit missing


def test_worst_abs_both_orders_and_sign():
    assert am.worst_abs([0.4, -1.7, 1.2]) == -1.7
    assert am.worst_abs([1.2, -1.7, 0.4]) == -1.7
    assert am.worst_abs([-0.3, 2.1]) == 2.1
    assert am.worst_abs([2.1, -0.3]) == 2.1
    with pytest.raises(am.MeasureError):
        am.worst_abs([])


def test_cycles_between():
    T = 250e-9
    assert am.cycles_between(1.06e-6, 1.06e-6 + 46.76 * T, T) == 47
    assert am.cycles_between(0.0, 10 * T, T) == 10          # exactly on an edge: that edge
    assert am.cycles_between(0.0, 10.2 * T, T) == 11
    with pytest.raises(am.MeasureError):
        am.cycles_between(2e-6, 1e-6, T)                    # swapped edges fail
    with pytest.raises(am.MeasureError):
        am.cycles_between(0, 1e-6, 0)


def test_mean_current():
    # 16 us at 0.8 mA is 12.8 nC
    assert am.mean_current_ma(12.8e-9, 17e-6, 33e-6) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(am.MeasureError):
        am.mean_current_ma(1e-9, 2e-6, 2e-6)


def test_parse_values_from_an_ngspice_log():
    text = open(os.path.join(CASES, "adc_log_fragment.txt")).read()
    vals = am.parse_values(text)
    assert vals["tv1"] == pytest.approx(1.700125e-05)
    assert vals["c1b9"] == pytest.approx(0.0)
    assert "circuit" not in vals
    with pytest.raises(am.MeasureError):
        am.need(vals, "tv9")


def test_parse_values_rejects_a_changed_repeat():
    with pytest.raises(am.MeasureError):
        am.parse_values("x = 1\nx = 2\n")
    assert am.parse_values("x = 1\nx = 1\n") == {"x": 1.0}


def test_garbled_log_gives_no_figures():
    text = open(os.path.join(CASES, "adc_log_garbled.txt")).read()
    vals = am.parse_values(text)
    _, _, inputs, _, t_rel = adc.schedule()
    with pytest.raises(am.MeasureError):
        adc.figures(vals, inputs, 2.5, t_rel)


def test_figures_from_a_known_run():
    """A made-up set of printed values with known codes gives the known figures."""
    _, _, inputs, _, t_rel = adc.schedule()
    vals = {}
    codes = [40, 512, 983, 247, 778, 983, 40]            # conversion 4 is 1.74 LSB high: the worst
    for k, (vin, code) in enumerate(zip(inputs, codes), start=1):
        vals[f"vi{k}"] = vin
        vals[f"tv{k}"] = 17e-6 + 4e-6 * (k - 1)
        for b in range(10):
            vals[f"c{k}b{b}"] = float((code >> b) & 1)
    vals["tcal1"] = t_rel[0] + 46.8 * 250e-9
    vals["tcal2"] = t_rel[1] + 46.8 * 250e-9
    for n in (1, 2):
        for b in range(5):
            vals[f"tr{n}b{b}"] = 1.0 if b == 4 else 0.0
    vals["qdd"] = -12.8e-9                                   # drawn from the supply: negative in ngspice
    f = adc.figures(vals, inputs, 2.5, t_rel)
    assert f["code_err_0v1_lsb"] == pytest.approx(40.5 - 0.1 * 1024 / 2.5)
    assert f["code_err_1v25_lsb"] == pytest.approx(0.5)
    assert f["code_err_2v4_lsb"] == pytest.approx(983.5 - 2.4 * 1024 / 2.5)
    assert f["err_max_lsb"] == pytest.approx(247.5 - 0.6 * 1024 / 2.5)
    assert f["cal_cycles"] == 47
    assert f["trim_cal1"] == 16
    assert f["iavdd_ma"] == pytest.approx(0.8)


def test_schedule_is_consistent():
    vin, rst, inputs, t_end, t_rel = adc.schedule()
    assert [v for _, v in vin] == inputs                     # one step per conversion, in order
    times = [t for t, _ in vin]
    assert times == sorted(times)
    assert t_rel[0] < t_rel[1] < t_end
    assert rst[0][1] == 0 and rst[-1][1] == 1
