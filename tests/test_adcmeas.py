import math
import os
import subprocess
import sys
import time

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


def run_values(plan, codes, first=1, excursions=(0.2, -0.1, 0.3, -0.25), trim=16, cal_cycles=48, current_ma=0.8):
    """Printed values of one made-up run with the given codes; each input is the value adc applies."""
    values = {"tcal1": plan["releases"][0] + (cal_cycles - 0.24) * PERIOD}
    for k, (vin, code) in enumerate(zip(plan["inputs"], codes), start=1):
        values[f"vi{k}"] = vin
        values[f"tv{k}"] = values["tcal1"] + 16 * k * PERIOD
        for b in range(10):
            values[f"c{k}b{b}"] = float((code >> b) & 1)
    for b in range(5):
        values[f"tr1b{b}"] = float((trim >> b) & 1)
    # drawn from the supply: negative in ngspice
    values["qdd"] = -current_ma * 1e-3 * (values[f"tv{len(codes)}"] - values["tcal1"])
    values["vrefm"] = 2.5
    for name, v in zip(("bufout_top", "bufout_bottom", "bus_top", "bus_bottom"), excursions):
        values[name] = v
    return values


def known_run(codes, **second):
    """The adc bench's two runs, with the codes in the order of INPUTS; keywords change the second run."""
    runs = []
    for n, inputs in enumerate(adc.RUNS):
        plan = adc.schedule(inputs)
        part = [codes[adc.INPUTS.index(v)] for v in inputs]
        runs.append((run_values(plan, part, **(second if n == 1 else {})), plan))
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
    # the second run calibrates slower, with another trim code, draws 1.2 mA over the same time and goes further
    # beyond both rails; then the same numbers in the first run
    f = adc.figures(known_run([41, 512, 983, 512], excursions=(0.25, -0.05, 0.1, -0.4), trim=18, cal_cycles=50,
                              current_ma=1.2), 2.5)
    assert (f["trim_cal1"], f["run2_trim_cal1"]) == (16, 18)
    assert f["cal_cycles"] == 50
    assert f["iavdd_ma"] == pytest.approx(1.0)
    assert (f["bufout_over_mv"], f["bufout_under_mv"]) == pytest.approx((250.0, 100.0))
    assert (f["bus_over_mv"], f["bus_under_mv"]) == pytest.approx((300.0, 400.0))
    (first, plan1), (second, plan2) = known_run([41, 512, 983, 512], excursions=(0.25, -0.05, 0.1, -0.4), trim=18,
                                                cal_cycles=50, current_ma=1.2)
    f = adc.figures([(first, plan1), (second, plan2)], 2.5)
    g = adc.figures([(second, plan1), (first, plan2)], 2.5)
    assert g["cal_cycles"] == f["cal_cycles"]
    assert g["iavdd_ma"] == pytest.approx(f["iavdd_ma"])
    for name in ("bufout_over_mv", "bufout_under_mv", "bus_over_mv", "bus_under_mv"):
        assert g[name] == pytest.approx(f[name])
    assert (g["trim_cal1"], g["run2_trim_cal1"]) == (18, 16)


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


def recal_values(first_cycles, second_cycles, first_trim, second_trim):
    plan = adc.schedule(recal=True)
    values = {"tcal1": plan["releases"][0] + (first_cycles - 0.2) * PERIOD,
              "tcal2": plan["releases"][1] + (second_cycles - 0.2) * PERIOD}
    for n, trim in ((1, first_trim), (2, second_trim)):
        for b in range(5):
            values[f"tr{n}b{b}"] = float((trim >> b) & 1)
    return plan, values


def test_recal_figures_known_answers():
    plan, values = recal_values(47, 49, 17, 18)
    f = adc.recal_figures(values, plan)
    assert f["trim_shift_codes"] == 1
    assert f["cal_cycles_after_short_reset"] == 49
    assert f["cal_cycles"] == 49


def test_recal_figures_both_orders():
    # the second trim below the first, and the first calibration the slower
    plan, values = recal_values(50, 47, 18, 16)
    f = adc.recal_figures(values, plan)
    assert f["trim_shift_codes"] == -2
    assert f["cal_cycles_after_short_reset"] == 47
    assert f["cal_cycles"] == 50


def test_recal_from_a_log():
    values = am.parse_values(open(os.path.join(CASES, "adc_recal_log.txt")).read())
    f = adc.recal_figures(values, adc.schedule(recal=True))
    assert (f["trim_cal1"], f["trim_cal2"]) == (17, 18)
    assert f["trim_shift_codes"] == 1
    assert f["cal_cycles_after_short_reset"] == 48


def test_recal_garbled_log_fails():
    values = am.parse_values(open(os.path.join(CASES, "adc_recal_log_garbled.txt")).read())
    with pytest.raises(am.MeasureError):
        adc.recal_figures(values, adc.schedule(recal=True))


def test_schedule_is_consistent():
    assert adc.INPUTS == [0.1, 1.25, 2.4, adc.MID_CENTRE]
    k_cal = adc.cal_done_edge(adc.first_release_edge())
    first, second = (adc.schedule(inputs) for inputs in adc.RUNS)
    assert [v for _, v in first["vin"]] == [0.1, 1.25]               # one step per conversion, in order
    assert [v for _, v in second["vin"]] == [0.1, 2.4, adc.MID_CENTRE]
    # the second run's first input comes while the inmux holds vmid, its second in cycle 9 of its first conversion
    assert adc.RELEASE_TIME < second["vin"][1][0] < adc.edge(k_cal)
    assert second["vin"][2][0] == pytest.approx(adc.edge(k_cal + 10) + 10e-9)
    for plan in (first, second):
        times = [t for t, _ in plan["vin"]]
        assert times == sorted(times)
        assert plan["rst"][0][1] == 0 and plan["rst"][-1][1] == 1
        assert plan["t_end"] == pytest.approx(adc.edge(k_cal + 32) + PERIOD)
    # the mid-scale input sits at the centre of code 512's bin
    assert adc.MID_CENTRE == pytest.approx(1.25 + 0.5 * 2.5 / 1024)
    with pytest.raises(ValueError):
        adc.schedule([])


def fake_ngspice(folder, monkeypatch):
    """An ngspice on PATH that fails on a deck holding 'fail' and otherwise sleeps as long as the deck says."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\ngrep -q fail \"$2\" && exit 1\necho started\nexec sleep $(cat \"$2\")\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def run_folders(tmp_path, decks):
    folders = []
    for n, text in enumerate(decks, start=1):
        folder = tmp_path / f"run{n}"
        folder.mkdir(parents=True)
        (folder / "adc.sp").write_text(text)
        folders.append(str(folder))
    return folders


def test_simulate_runs_side_by_side(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    folders = run_folders(tmp_path, ["2", "2"])
    start = time.time()
    walls = adc.simulate(folders, "adc.sp", "adc.log")
    assert time.time() - start < 3.5
    assert all(wall is not None and wall >= 2 for wall in walls)
    assert open(os.path.join(folders[1], "adc.log")).read() == "started\n"


def test_a_terminated_bench_stops_its_runs(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    folders = run_folders(tmp_path, ["30", "30"])
    code = ("import signal, sys; from bench import adc; "
            f"signal.signal(signal.SIGTERM, lambda s, f: sys.exit(1)); adc.simulate({folders!r}, 'adc.sp', 'adc.log')")
    bench = subprocess.Popen([sys.executable, "-c", code], cwd=ROOT)
    time.sleep(1.5)
    runs = [int(pid) for pid in subprocess.run(["pgrep", "-P", str(bench.pid)], capture_output=True,
                                               text=True).stdout.split()]
    assert len(runs) == 2
    bench.terminate()
    assert bench.wait(timeout=10) == 1
    for pid in runs:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)


def test_a_failed_run_fails_and_stops_the_other(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    for decks in (["fail", "30"], ["30", "fail"]):
        folders = run_folders(tmp_path / decks[0], decks)
        start = time.time()
        assert adc.simulate(folders, "adc.sp", "adc.log") == [None, None]
        assert time.time() - start < 10


def test_recal_schedule():
    plan = adc.schedule(recal=True)
    assert plan["inputs"] == []
    first, second = plan["releases"]
    # the short reset lasts one cycle and cuts the 2.4 V conversion in its cycle 8
    lows = [t for (t, v), (_, w) in zip(plan["rst"], plan["rst"][1:]) if v == 1 and w == 0]
    assert len(lows) == 1
    assert second - lows[0] == pytest.approx(PERIOD, abs=2e-9)
    k_cal = adc.cal_done_edge(adc.first_release_edge())
    assert lows[0] == pytest.approx(adc.edge(k_cal + 9) + 10e-9)
    assert plan["vin"][-1][1] == 2.4 and plan["vin"][-1][0] < adc.edge(k_cal)
    assert first < second < plan["t_end"]


def test_failed_log_is_caught():
    assert adc.failed("doAnalyses: TRAN:  Timestep too small; time = 1.7e-05\n")
    assert adc.failed("tv1 = 1\nError: measure  c1b6  find: no such vector\n")
    assert not adc.failed("tv1 = 1.7e-05\nc1b9 = 0\n")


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


def test_sine_runs_measure_the_sampling_instant():
    plan = adc.sine_schedule(adc.SINE_RUNS["steepest"])
    plan["sample_level"] = 1.65
    lines = adc.measures(plan)
    assert f"meas tran tsm1 when v(xana.xtop.sn)=1.65 fall=1 td=$&te1" in lines
    assert "tsm4" in adc.prints(plan)
    deck = adc.deck("h.spice", "n.spice", "/root", "s.vvp", plan)
    assert "v(xana.xtop.sn)" in [line for line in deck.splitlines() if line.startswith("save ")][0]
    assert not any("tsm" in line for line in adc.measures(adc.schedule()))
