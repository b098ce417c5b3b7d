import math
import os
import re

import numpy as np
import pytest

from bench import adcmeas as am
from bench import adc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 250e-9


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


def test_largest_abs_keeps_negative_errors():
    assert am.largest_abs([0.4, -1.7, 1.2]) == pytest.approx(1.7)
    assert am.largest_abs([1.2, -1.7, 0.4]) == pytest.approx(1.7)
    assert am.largest_abs([-0.8, -0.2]) == pytest.approx(0.8)
    assert am.largest_abs([0.3, -0.1]) == pytest.approx(0.3)
    with pytest.raises(am.MeasureError):
        am.largest_abs([])


def test_slowest_calibration_both_orders():
    assert am.slowest([47, 52]) == 52
    assert am.slowest([52, 47]) == 52
    assert am.slowest([48]) == 48
    with pytest.raises(am.MeasureError):
        am.slowest([])


def test_trim_shift_sign():
    assert am.trim_shift(16, 17) == 1
    assert am.trim_shift(17, 16) == -1
    assert am.trim_shift(10, 14) == 4
    with pytest.raises(am.MeasureError):
        am.trim_shift(16, 32)
    with pytest.raises(am.MeasureError):
        am.trim_shift(-1, 3)


def test_excursion_known_answers():
    # 0.25 V over avdd and 0.3 V under avss
    assert am.excursion_mv(0.25, -0.3) == pytest.approx((250.0, 300.0))
    # inside the rails by 50 mV at the top and 20 mV at the bottom
    assert am.excursion_mv(-0.05, 0.02) == pytest.approx((-50.0, -20.0))
    with pytest.raises(am.MeasureError):
        am.excursion_mv(float("nan"), 0.0)
    with pytest.raises(am.MeasureError):
        am.excursion_mv(0.1, -300.0)


def test_cycles_between():
    assert am.cycles_between(1.06e-6, 1.06e-6 + 46.76 * PERIOD, PERIOD) == 47
    assert am.cycles_between(0.0, 10 * PERIOD, PERIOD) == 10    # exactly on an edge: that edge
    assert am.cycles_between(0.0, 10.2 * PERIOD, PERIOD) == 11
    with pytest.raises(am.MeasureError):
        am.cycles_between(2e-6, 1e-6, PERIOD)                   # swapped edges fail
    with pytest.raises(am.MeasureError):
        am.cycles_between(0, 1e-6, 0)


def test_mean_current():
    # 16 us at 0.8 mA is 12.8 nC
    assert am.mean_current_ma(12.8e-9, 17e-6, 33e-6) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(am.MeasureError):
        am.mean_current_ma(1e-9, 2e-6, 2e-6)


def test_parse_values_from_an_ngspice_log():
    text = open(os.path.join(CASES, "adc_log_fragment.txt")).read()
    values = am.parse_values(text)
    assert values["tv1"] == pytest.approx(1.700125e-05)
    assert values["c1b9"] == pytest.approx(0.0)
    assert "circuit" not in values
    with pytest.raises(am.MeasureError):
        am.need(values, "tv9")


def test_parse_values_rejects_a_changed_repeat():
    with pytest.raises(am.MeasureError):
        am.parse_values("x = 1\nx = 2\n")
    assert am.parse_values("x = 1\nx = 1\n") == {"x": 1.0}


def test_garbled_log_gives_no_figures():
    text = open(os.path.join(CASES, "adc_log_garbled.txt")).read()
    values = am.parse_values(text)
    with pytest.raises(am.MeasureError):
        adc.figures([(values, adc.schedule())], 2.5)


def run_values(plan, codes, first=1, excursions=(0.2, -0.1, 0.3, -0.25), trim=16, cal_cycles=48, current_ma=0.8,
               recal_trim=None, recal_cycles=48, vins=None):
    """Printed values of one made-up run with the given codes; each input is the value adc applies unless given."""
    values = {"tcal1": plan["releases"][0] + (cal_cycles - 0.24) * PERIOD}
    for k, (vin, code) in enumerate(zip(vins or plan["inputs"], codes), start=1):
        values[f"vi{k}"] = vin
        values[f"tv{k}"] = values["tcal1"] + 16 * k * PERIOD
        for b in range(10):
            values[f"c{k}b{b}"] = float((code >> b) & 1)
    trims = [trim]
    if len(plan["releases"]) == 2:
        values["tcal2"] = plan["releases"][1] + (recal_cycles - 0.24) * PERIOD
        trims.append(trim if recal_trim is None else recal_trim)
    for n, code in enumerate(trims, start=1):
        for b in range(5):
            values[f"tr{n}b{b}"] = float((code >> b) & 1)
    # drawn from the supply: negative in ngspice
    values["qdd"] = -current_ma * 1e-3 * (values[f"tv{len(codes)}"] - values["tcal1"])
    values["vrefm"] = 2.5
    for name, v in zip(("bufout_top", "bufout_bottom", "bus_top", "bus_bottom"), excursions):
        values[name] = v
    return values


def known_run(codes, which=1, **keywords):
    """The adc bench's two runs, with the codes in the order of INPUTS; keywords change run `which` (0-based)."""
    runs = []
    for n, plan in enumerate(adc.plans()):
        part = [codes[adc.INPUTS.index(v)] for v in plan["inputs"]]
        runs.append((run_values(plan, part, **(keywords if n == which else {})), plan))
    return runs


def test_figures_from_a_known_run():
    # conversion 1 reads 40 for 0.1 V (+0.54 LSB), conversion 3 reads 981 for 2.4 V (-1.26 LSB): the worst
    runs = known_run([40, 512, 981, 512])
    f = adc.figures(runs, 2.5)
    assert f["code_err_0v1_lsb"] == pytest.approx(40.5 - 0.1 * 1024 / 2.5)
    assert f["code_err_1v25_lsb"] == pytest.approx(0.5)
    assert f["code_err_2v4_lsb"] == pytest.approx(981.5 - 2.4 * 1024 / 2.5)
    assert f["conv3_code"] == 981
    assert f["conv4_err_lsb"] == pytest.approx(0.0, abs=1e-9)       # the bin centre near mid-scale
    assert f["err_max_lsb"] == pytest.approx(2.4 * 1024 / 2.5 - 981.5)
    # reset released at 3.06 us, cal_done 47.76 cycles later
    assert f["cal_cycles"] == 48
    assert f["trim_cal1"] == 16
    assert f["run2_trim_cal1"] == 16
    assert f["iavdd_ma"] == pytest.approx(0.8)
    assert f["bufout_over_mv"] == pytest.approx(200.0)
    assert f["bufout_under_mv"] == pytest.approx(100.0)
    assert f["bus_over_mv"] == pytest.approx(300.0)
    assert f["bus_under_mv"] == pytest.approx(250.0)


def test_runs_combine_their_worst_and_their_mean():
    # the second run calibrates slower, with another trim code, draws 1.2 mA and goes further beyond both rails;
    # then the same numbers in the first run
    changes = dict(excursions=(0.25, -0.05, 0.1, -0.4), trim=18, cal_cycles=50, current_ma=1.2)
    f = adc.figures(known_run([41, 512, 983, 512], **changes), 2.5)
    assert (f["trim_cal1"], f["trim_cal2"], f["run2_trim_cal1"]) == (16, 16, 18)
    assert f["cal_cycles"] == 50
    # 32 cycles at 0.8 mA and 32 at 1.2 mA
    assert f["iavdd_ma"] == pytest.approx(1.0)
    assert (f["bufout_over_mv"], f["bufout_under_mv"]) == pytest.approx((250.0, 100.0))
    assert (f["bus_over_mv"], f["bus_under_mv"]) == pytest.approx((300.0, 400.0))
    g = adc.figures(known_run([41, 512, 983, 512], which=0, **changes), 2.5)
    assert (g["trim_cal1"], g["run2_trim_cal1"]) == (18, 16)
    assert g["cal_cycles"] == 50
    assert g["iavdd_ma"] == pytest.approx(1.0)
    for name in ("bufout_over_mv", "bufout_under_mv", "bus_over_mv", "bus_under_mv"):
        assert g[name] == pytest.approx(f[name])


def test_conversions_keep_their_numbers_whatever_run_makes_them():
    runs = known_run([40, 511, 981, 513])
    for order in (runs, runs[::-1]):
        f = adc.figures(order, 2.5)
        assert [f[f"conv{k}_code"] for k in range(1, 5)] == [40, 511, 981, 513]
        assert f["conv3_vin_v"] == 2.4 and f["conv4_vin_v"] == adc.MID_CENTRE
        assert list(f)[:6] == ["conv1_vin_v", "conv1_code", "conv1_err_lsb", "conv2_vin_v", "conv2_code",
                               "conv2_err_lsb"]
    with pytest.raises(am.MeasureError):
        adc.figures([runs[0], runs[0]], 2.5)     # 0.1 V twice, 2.4 V never


def test_err_max_takes_either_sign():
    # the worst conversion is high in one run and low in the other, by unequal amounts
    runs = known_run([41, 512, 983, 512])
    assert adc.figures(runs, 2.5)["err_max_lsb"] == pytest.approx(41.5 - 0.1 * 1024 / 2.5)
    runs = known_run([38, 512, 983, 512])
    assert adc.figures(runs, 2.5)["err_max_lsb"] == pytest.approx(0.1 * 1024 / 2.5 - 38.5)


def test_figures_fail_on_a_missing_excursion_or_run():
    runs = known_run([40, 512, 983, 512])
    del runs[1][0]["bus_bottom"]
    with pytest.raises(am.MeasureError):
        adc.figures(runs, 2.5)
    runs = known_run([40, 512, 983, 512])
    runs[1][0]["tv2"] = runs[1][0]["tcal1"] - PERIOD
    with pytest.raises(am.MeasureError):
        adc.figures(runs, 2.5)              # conversions end before calibration
    runs = known_run([40, 512, 983, 512])
    with pytest.raises(am.MeasureError):
        adc.figures(runs[:1], 2.5)          # no conversion of 2.4 V
    with pytest.raises(am.MeasureError):
        adc.figures([], 2.5)


def test_recalibration_known_answers():
    # the recalibration finds 17 after 16 at power-up, and is the slowest calibration
    f = adc.figures(known_run([40, 512, 983, 512], which=0, recal_trim=17, recal_cycles=49), 2.5)
    assert f["trim_shift_codes"] == 1
    assert (f["trim_cal1"], f["trim_cal2"]) == (16, 17)
    assert f["cal_cycles_after_short_reset"] == 49
    assert f["cal_cycles"] == 49


def test_recalibration_both_orders():
    # a lower code after the short reset, and a power-up calibration slower than the recalibration
    f = adc.figures(known_run([40, 512, 983, 512], which=0, trim=18, cal_cycles=50, recal_trim=16,
                              recal_cycles=47), 2.5)
    assert f["trim_shift_codes"] == -2
    assert f["cal_cycles_after_short_reset"] == 47
    assert f["cal_cycles"] == 50
    # the other run the slowest
    f = adc.figures(known_run([40, 512, 983, 512], which=1, cal_cycles=51), 2.5)
    assert f["cal_cycles"] == 51


def test_recalibration_missing_fails():
    runs = known_run([40, 512, 983, 512])
    del runs[adc.RECAL_RUN][0]["tcal2"]
    with pytest.raises(am.MeasureError):
        adc.figures(runs, 2.5)
    runs = known_run([40, 512, 983, 512])
    del runs[adc.RECAL_RUN][0]["tr2b3"]
    with pytest.raises(am.MeasureError):
        adc.figures(runs, 2.5)
    # a second calibration before its reset release
    runs = known_run([40, 512, 983, 512])
    runs[adc.RECAL_RUN][0]["tcal2"] = runs[adc.RECAL_RUN][1]["releases"][1] - PERIOD
    with pytest.raises(am.MeasureError):
        adc.figures(runs, 2.5)
    # no run that calibrates again
    runs = known_run([40, 512, 983, 512])
    plan = dict(runs[adc.RECAL_RUN][1], releases=runs[adc.RECAL_RUN][1]["releases"][:1])
    runs[adc.RECAL_RUN] = (runs[adc.RECAL_RUN][0], plan)
    with pytest.raises(am.MeasureError):
        adc.figures(runs, 2.5)


def test_recalibration_from_a_log():
    plan = adc.plans()[adc.RECAL_RUN]
    values = am.parse_values(open(os.path.join(CASES, "adc_recal_log.txt")).read())
    trims, cycles = adc.calibration_figures(values, plan["releases"])
    assert trims == [17, 17]
    assert cycles == [48, 48]
    values = am.parse_values(open(os.path.join(CASES, "adc_recal_log_garbled.txt")).read())
    with pytest.raises(am.MeasureError):
        adc.calibration_figures(values, plan["releases"])


def test_schedule_is_consistent():
    assert adc.INPUTS == [0.1, 1.25, 2.4, adc.MID_CENTRE]
    assert sorted(v for inputs in adc.RUNS for v in inputs) == sorted(adc.INPUTS)
    k_cal = adc.cal_done_edge(adc.first_release_edge())
    first, second = adc.plans()
    # one step per conversion, in order, and the first run's 2.4 V after its last valid
    assert [v for _, v in first["vin"]] == [0.1, 1.25, 2.4]
    assert first["vin"][1][0] == pytest.approx(adc.edge(k_cal + 10) + 10e-9)
    assert first["vin"][2][0] == pytest.approx(adc.edge(k_cal + 32) + 10e-9)
    # the second run's first input comes while the inmux holds vmid, its second in cycle 9 of its first conversion
    assert [v for _, v in second["vin"]] == [0.1, 2.4, adc.MID_CENTRE]
    assert adc.RELEASE_TIME < second["vin"][1][0] < adc.edge(k_cal)
    assert second["vin"][2][0] == pytest.approx(adc.edge(k_cal + 10) + 10e-9)
    assert second["t_end"] == second["conversions_end"]
    for plan in (first, second):
        times = [t for t, _ in plan["vin"]]
        assert times == sorted(times)
        assert plan["rst"][0][1] == 0 and plan["rst"][-1][1] == 1
        assert plan["releases"][0] == adc.RELEASE_TIME
        assert plan["conversions_end"] == pytest.approx(adc.edge(k_cal + 32) + PERIOD)
    # reset released 60 ns after the 12th rising edge, the 4th past the 2 us ramp
    assert adc.RELEASE_TIME == pytest.approx(3.06e-6)
    assert k_cal == 13 + 1 + 46
    # the mid-scale input sits at the centre of code 512's bin
    assert adc.MID_CENTRE == pytest.approx(1.25 + 0.5 * 2.5 / 1024)
    with pytest.raises(ValueError):
        adc.schedule([])


def test_recalibration_schedule():
    plan = adc.plans()[adc.RECAL_RUN]
    assert len(plan["inputs"]) == 2
    first, second = plan["releases"]
    # the short reset lasts one cycle and cuts the next conversion, of 2.4 V, in its cycle 8
    lows = [t for (t, v), (_, w) in zip(plan["rst"], plan["rst"][1:]) if v == 1 and w == 0]
    assert len(lows) == 1
    assert second - lows[0] == pytest.approx(PERIOD, abs=2e-9)
    k_cal = adc.cal_done_edge(adc.first_release_edge())
    assert lows[0] == pytest.approx(adc.edge(k_cal + 32 + 9) + 60e-9)
    assert plan["vin"][-1][1] == 2.4 and plan["vin"][-1][0] < lows[0]
    assert first < plan["conversions_end"] < second < plan["t_end"]
    # the second calibration is done 47 edges after the one that sees the release, and the run ends a cycle later
    assert plan["t_end"] == pytest.approx(adc.edge(k_cal + 32 + 9 + 2 + 47) + PERIOD)
    assert [len(p["releases"]) for p in adc.plans()].count(2) == 1


def test_deck_matches_the_timing():
    text = open(adc.DECK).read()
    assert re.search(r"supply_ramp=(\S+)", text).group(1) == f"{adc.RAMP_TIME * 1e6:g}u"
    clock = re.search(r"^Vclk clk 0 pulse\(0 \{dvdd\} 0 1n 1n (\S+)n (\S+)n\)$", text, re.M)
    assert float(clock.group(2)) * 1e-9 == pytest.approx(PERIOD)
    assert float(clock.group(1)) * 1e-9 == pytest.approx(PERIOD / 2 - 1e-9)
    # the run folder's includes, the measures after the transient
    lines = text.splitlines()
    assert ".include adc_run.spice" in lines and ".include supplies.spice" in lines
    assert lines.index(".include adc_measure.spice") > [n for n, line in enumerate(lines)
                                                        if line.startswith("tran ")][0]
    assert "tran 1n $tend 0 5n uic" in lines


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    vvp = tmp_path / "x.vvp"
    vvp.write_text("vvp")
    plan = adc.plans()[adc.RECAL_RUN]
    folder = tmp_path / "run1"
    adc.write_run(str(folder), "/h/header.spice", "/h/cells.spice", str(vvp), plan, "0.1 V")
    assert (folder / "sar_seq.vvp").read_text() == "vvp"
    assert (folder / "adc.sp").read_text() == f"adc 0.1 V\n.include {adc.DECK}\n.end\n"
    run = (folder / "adc_run.spice").read_text()
    assert ".include /h/header.spice" in run and ".include /h/cells.spice" in run
    assert f"set tend={plan['t_end']:.9g}" in run
    # the reset pulse at dvdd level: low, high, low for one cycle, high
    assert "{0*dvdd}" in run and run.count("{1*dvdd}") == 3
    measure = (folder / "adc_measure.spice").read_text()
    assert "meas tran tcal2 when v(mcald)=0.5 rise=2" in measure
    assert f"to={plan['conversions_end']:.6g}" in measure
    assert (folder / ".spiceinit").exists()


def test_previous_inputs_follow_the_runs():
    previous = adc.previous_inputs()
    assert previous[0.1] == pytest.approx(1.25)
    assert previous[1.25] == pytest.approx(0.1)
    assert previous[2.4] == pytest.approx(1.25)
    assert previous[adc.MID_CENTRE] == pytest.approx(2.4)


def _model_case(errors):
    from tests import test_model
    converter = test_model.quiet(test_model.ideal())
    figs = {}
    for k, vin in enumerate(adc.INPUTS, start=1):
        figs[f"conv{k}_vin_v"] = vin
        figs[f"conv{k}_err_lsb"] = errors[k - 1]
        figs[f"conv{k}_code"] = round(errors[k - 1] - 0.5 + vin * 1024 / 2.5)
    return adc.model_figures(figs, converter)


def test_model_difference_known_answer_and_sign():
    # the ideal converter's errors at 0.1, 1.25, 2.4 V and the bin centre: +0.54, +0.5, +0.34, 0
    ideal = [40.5 - 0.1 * 1024 / 2.5, 0.5, 983.5 - 2.4 * 1024 / 2.5, 0.0]
    out = _model_case(ideal)
    assert [out[f"model_conv{k}_err_lsb"] for k in range(1, 5)] == pytest.approx(ideal)
    assert out["model_diff_lsb"] == pytest.approx(0.0, abs=1e-9)
    # transistors one code low at 2.4 V and two high at 0.1 V: the larger difference, whatever its sign or place
    assert _model_case([ideal[0] + 2, ideal[1], ideal[2] - 1, ideal[3]])["model_diff_lsb"] == pytest.approx(2.0)
    assert _model_case([ideal[0] - 1, ideal[1], ideal[2] + 2, ideal[3]])["model_diff_lsb"] == pytest.approx(2.0)


def test_model_parameters_missing_fail(tmp_path):
    with pytest.raises(am.MeasureError):
        adc.read_model(str(tmp_path), 1)
    (tmp_path / "params.json").write_text('{"vref": 2.5}')
    with pytest.raises(am.MeasureError):
        adc.read_model(str(tmp_path), 1)
    (tmp_path / "params.json").write_text('{"vref": 2.5')
    with pytest.raises(am.MeasureError):
        adc.read_model(str(tmp_path), 1)


def centre_values(codes, vins=None, trim=17, cal_cycles=48):
    plan = adc.centres_plan()
    return run_values(plan, codes, vins=vins, trim=trim, cal_cycles=cal_cycles), plan


def test_centre_figures_known_answer_and_sign():
    from tests import test_model
    converter = test_model.quiet(test_model.ideal())
    # the ideal model gives each centre its own code; transistors two low at the bottom, one high at the top
    values, plan = centre_values([39, 512, 984])
    out = adc.centre_figures(values, plan, 2.5, converter)
    assert [out[f"centre{k}_model_code"] for k in range(1, 4)] == [41, 512, 983]
    assert [out[f"centre{k}_diff_codes"] for k in range(1, 4)] == [-2, 0, 1]
    assert out["centre1_err_lsb"] == pytest.approx(-2.0, abs=1e-9)
    assert out["centre3_vin_v"] == pytest.approx(983.5 * 2.5 / 1024)
    assert out["centre_diff_worst_codes"] == -2
    assert (out["trim_cal1"], out["cal_cycles"]) == (17, 48)
    # the other way round
    values, plan = centre_values([42, 512, 981])
    out = adc.centre_figures(values, plan, 2.5, converter)
    assert [out[f"centre{k}_diff_codes"] for k in range(1, 4)] == [1, 0, -2]
    assert out["centre_diff_worst_codes"] == -2
    values, plan = centre_values([44, 512, 981])
    assert adc.centre_figures(values, plan, 2.5, converter)["centre_diff_worst_codes"] == 3
    # the model at the pin's own input: a pin 0.6 LSB high reads the next code in both
    pin = [(code + 1.1) * 2.5 / 1024 for code in (41, 512, 983)]
    values, plan = centre_values([42, 513, 984], vins=pin)
    out = adc.centre_figures(values, plan, 2.5, converter)
    assert out["centre_diff_worst_codes"] == 0


def test_centre_figures_fail_on_garbled_input():
    from tests import test_model
    converter = test_model.quiet(test_model.ideal())
    values, plan = centre_values([41, 512, 983])
    del values["c2b7"]
    with pytest.raises(am.MeasureError):
        adc.centre_figures(values, plan, 2.5, converter)
    values, plan = centre_values([41, 512, 983])
    with pytest.raises(am.MeasureError):
        adc.centre_figures(values, adc.plans()[0], 2.5, converter)
    text = open(os.path.join(CASES, "adc_log_garbled.txt")).read()
    with pytest.raises(am.MeasureError):
        adc.centre_figures(am.parse_values(text), plan, 2.5, converter)


def test_centres_are_bin_centres_near_each_end_and_mid_scale():
    assert adc.CENTRES == pytest.approx([0.1013184, 1.2512207, 2.4011230], abs=1e-7)
    assert [round(am.code_error_lsb(code, v, 2.5), 9) for code, v in zip(adc.CENTRE_CODES, adc.CENTRES)] == [0] * 3
    plan = adc.centres_plan()
    assert plan["inputs"] == adc.CENTRES and len(plan["releases"]) == 1


def _source_value(plan, t):
    words = plan["source"][4:-1].split()
    times, values = [float(x) for x in words[0::2]], [float(x) for x in words[1::2]]
    return float(np.interp(t, times, values))


@pytest.mark.parametrize("name, expected", [("peaks", 1.25 + adc.SINE_AMPLITUDE), ("steepest", 1.25)])
def test_sine_source_sits_where_planned_at_the_first_sample(name, expected):
    plan = adc.sine_schedule(adc.SINE_RUNS[name])
    t0 = adc.sampling_instant(0)
    assert _source_value(plan, t0) == pytest.approx(expected, abs=1e-4)
    # rising at the steepest point, and the next sample near the other peak or a falling crossing
    rise = _source_value(plan, t0 + 1e-9) - _source_value(plan, t0)
    after = _source_value(plan, adc.sampling_instant(1))
    if name == "steepest":
        assert rise > 0.8e-3
        assert _source_value(plan, adc.sampling_instant(1) + 1e-9) < after
    else:
        assert after == pytest.approx(1.25 - adc.SINE_AMPLITUDE, abs=0.01)
    assert adc.sampling_instant(1) - t0 == pytest.approx(4e-6)
    assert plan["t_end"] > adc.sampling_instant(adc.SINE_CONVERSIONS - 1) + 2.75e-6


def test_sine_figures_known_answer():
    from tests import test_model
    converter = test_model.quiet(test_model.ideal())
    runs = {}
    for name, phase in adc.SINE_RUNS.items():
        values = {}
        for j in range(adc.SINE_CONVERSIONS):
            values[f"tsm{j + 1}"] = adc.sampling_instant(j) + 3e-9
            angle = phase + 2 * math.pi * adc.SINE_FREQUENCY * (4e-6 * j + 3e-9)
            v = 1.25 + adc.SINE_AMPLITUDE * math.sin(angle)
            code = int(v / (2.5 / 1024)) + (3 if (name, j) == ("steepest", 2) else 0)
            for b in range(10):
                values[f"c{j + 1}b{b}"] = float((code >> b) & 1)
        runs[name] = (values, {"sine_phase": phase})
    out = adc.sine_figures(runs, 2.5, converter)
    # with tau 7 ns the ideal model lags the steepest points by 6 mV, 2.5 LSB, of the sign of the slope
    assert out["steepest1_model_err_lsb"] - out["steepest1_err_lsb"] == pytest.approx(-2.5, abs=1.01)
    assert out["steepest2_model_err_lsb"] - out["steepest2_err_lsb"] == pytest.approx(2.5, abs=1.01)
    assert out["steepest_diff_lsb"] >= 4.0
    assert out["peaks_diff_lsb"] <= 1.0
    assert out["peaks1_slope_v_per_us"] == pytest.approx(0.0, abs=0.01)
    assert abs(out["steepest1_slope_v_per_us"]) == pytest.approx(0.871, abs=0.01)
    assert out["peaks2_delay_ns"] == pytest.approx(3.0)
    # a sampling instant far from its edge is a measurement gone wrong
    values, plan = runs["peaks"]
    values["tsm2"] = adc.sampling_instant(1) - 5e-9
    with pytest.raises(am.MeasureError):
        adc.sine_figures(runs, 2.5, converter)
    del values["tsm2"]
    with pytest.raises(am.MeasureError):
        adc.sine_figures(runs, 2.5, converter)


def test_sine_source_waits_at_the_power_up_level():
    plan = adc.sine_schedule(adc.SINE_RUNS["peaks"])
    assert _source_value(plan, 0.0) == pytest.approx(adc.POWER_UP_INPUT)
    assert _source_value(plan, adc.RELEASE_TIME) == pytest.approx(adc.POWER_UP_INPUT)
    t = adc.sampling_instant(0) - 1e-6
    assert _source_value(plan, t) == pytest.approx(adc.sine_at(adc.SINE_RUNS["peaks"], t)[0], abs=2e-5)


def test_sine_runs_measure_the_sampling_instant(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    plan = adc.sine_schedule(adc.SINE_RUNS["steepest"])
    plan["sample_level"] = 1.65
    lines = adc.measures(plan)
    assert f"meas tran tsm1 when v(xana.xtop.sn)=1.65 fall=1 td=$&te1" in lines
    assert "tsm4" in adc.prints(plan)
    run = adc.run_include("h.spice", "n.spice", plan)
    assert "v(xana.xtop.sn)" in [line for line in run.splitlines() if line.startswith("save ")][0]
    assert not any("tsm" in line for line in adc.measures(adc.schedule()))


def test_sine_model_takes_each_previous_sample():
    # a memory error of 2.6 mV a volt of step: each peak sample's model error depends on the sample before it
    from tests import test_model
    params = test_model.ideal()
    params["memory"]["error_v"] = [2.6e-3 * 2.3, -2.6e-3 * 2.3]
    converter = test_model.quiet(params)
    phase = adc.SINE_RUNS["peaks"]
    values = {}
    inputs = []
    for j in range(adc.SINE_CONVERSIONS):
        instant = adc.sampling_instant(j) + 3e-9
        values[f"tsm{j + 1}"] = instant
        inputs.append(adc.sine_at(phase, instant))
        for b in range(10):
            values[f"c{j + 1}b{b}"] = float((512 >> b) & 1)
    out = adc.sine_figures({"peaks": (values, {"sine_phase": phase})}, 2.5, converter)
    # the samples alternate between the peaks, so the steps after the first are about twice the amplitude
    levels = [v for v, _ in inputs]
    assert levels[0] - 1.25 == pytest.approx(adc.SINE_AMPLITUDE, abs=1e-3)
    assert levels[1] - 1.25 == pytest.approx(-adc.SINE_AMPLITUDE, abs=1e-2)
    previous = adc.AFTER_CALIBRATION
    for j, (v, slope) in enumerate(inputs, start=1):
        expected = float(converter.code_error_moving(v, slope, previous)[0])
        assert out[f"peaks{j}_model_err_lsb"] == pytest.approx(expected, abs=1e-9)
        previous = v
    # a step of twice the amplitude, not of one amplitude from mid-scale, adds about 1.2 LSB of memory error
    first = float(converter.code_error_moving(levels[1], inputs[1][1], adc.AFTER_CALIBRATION)[0])
    assert abs(out["peaks2_model_err_lsb"] - first) >= 1
