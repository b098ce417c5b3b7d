import math
import os

import pytest

from bench import modelsim as ms

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def write_table(path, columns, rows):
    with open(path, "w") as f:
        f.write(" ".join(columns) + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def ramp_table(tau, offset, slope=ms.SLOPE, start=1e-6, low=0.05, high=2.45, step=2e-9):
    """A first-order follower's lag on a ramp up and down: bot9 - top - vin = offset -+ tau S once settled."""
    top_time = start + (high - low) / slope
    end = top_time + (high - low) / slope
    rows, t = [], 0.0
    while t <= end + 1e-15:
        if t < start:
            vin, lag = low, offset
        elif t < top_time:
            vin = low + slope * (t - start)
            lag = offset - tau * slope * (1 - math.exp(-(t - start) / tau))
        else:
            vin = high - slope * (t - top_time)
            lag = offset - tau * slope + 2 * tau * slope * (1 - math.exp(-(t - top_time) / tau))
        vcm = 1.2
        rows.append((t, vin, vin + lag + vcm, vcm, vcm))
        t += step
    return rows, (start, top_time, end)


def test_tracking_known_tau_and_offset(tmp_path):
    rows, ramp = ramp_table(tau=7e-9, offset=-1.2 + 0.4e-3)
    path = tmp_path / "track.txt"
    write_table(path, ms.TRACK_COLUMNS, rows)
    table = ms.read_table(path, ms.TRACK_COLUMNS)
    reads = {"fe": 0.5e-6, "ramp": ramp, "reference": {}, "memory": []}
    found = ms.analyse_track(table, reads, rows[-1][0])
    assert found["offset_fe"] == pytest.approx(0.0, abs=1e-12)
    tracking = found["tracking"]
    assert len(tracking["vin"]) == 25
    assert tracking["vin"][0] == pytest.approx(0.15) and tracking["vin"][-1] == pytest.approx(2.35)
    for tau, offset in zip(tracking["tau_s"], tracking["offset_v"]):
        assert tau == pytest.approx(7e-9, rel=1e-3)
        assert offset == pytest.approx(-1.2 + 0.4e-3, abs=1e-6)


def test_tracking_fails_when_ramps_swapped():
    up = [0.1e-3] * 3
    down = [-0.1e-3] * 3
    with pytest.raises(ms.MeasureError):
        ms.tracking([0.2, 1.0, 2.0], up, down, ms.SLOPE)
    tau, offset = ms.tracking([0.2, 1.0, 2.0], down, up, ms.SLOPE)
    assert tau[0] == pytest.approx(0.2e-3 / (2 * ms.SLOPE))
    assert offset[0] == pytest.approx(0.0)


def test_tracking_reads_each_level_on_its_own_ramp():
    up = ms.lag_against_input([0.0, 1.0, 2.0], [-1.0, -2.0, -3.0], [0.5, 1.5])
    down = ms.lag_against_input([2.0, 1.0, 0.0], [30.0, 20.0, 10.0], [0.5, 1.5])
    assert up == pytest.approx([-1.5, -2.5])
    assert down == pytest.approx([15.0, 25.0])
    with pytest.raises(ms.MeasureError):
        ms.lag_against_input([0.0, 1.0, 0.5, 2.0], [0.0] * 4, [0.7])
    with pytest.raises(ms.MeasureError):
        ms.lag_against_input([0.2, 1.0, 2.0], [0.0] * 3, [0.15])


def test_memory_error_against_reference():
    # references 2 mV apart; the step to 2.4 V samples 0.5 mV high, the step to 0.1 V 0.3 mV low
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    sampled = [9.0, 0.002, 0.0025, 0.0, -0.0003, 9.0]
    reads = {"reference": {2.4: 1e-6, 0.1: 3e-6}, "memory": [(0.1, 2.4, 2e-6), (2.4, 0.1, 4e-6)]}
    memory = ms.memory_errors(times, sampled, reads)
    assert memory["vprev"] == [0.1, 2.4] and memory["vnew"] == [2.4, 0.1]
    assert memory["error_v"] == [pytest.approx(0.5e-3), pytest.approx(-0.3e-3)]
    reads["reference"] = {2.4: 1e-6}
    with pytest.raises(ms.MeasureError):
        ms.memory_errors(times, sampled, reads)
    reads["reference"] = {2.4: 1e-6, 0.1: 6e-6}
    with pytest.raises(ms.MeasureError):
        ms.memory_errors(times, sampled, reads)


def test_schedule_covers_every_step():
    steps = set()
    for part in ms.CHAINS:
        waves, reads, t_end = ms.schedule(2.5, part)
        steps |= {(a, b) for a, b, _ in reads["memory"]}
        assert {b for _, b, _ in reads["memory"]} <= set(reads["reference"])
        assert all(t < t_end for _, _, t in reads["memory"])
        # smp falls 4.5 cycles after trk rises before each memory sample
        trk, smp = waves["trk"].points, waves["smp"].points
        for _, _, at in reads["memory"]:
            sample = at - ms.READ_AFTER_SAMPLE
            rises = [t for (t, v), (_, w) in zip(trk, trk[1:]) if v == 0 and w == 1 and t < sample]
            assert sample - rises[-1] == pytest.approx(ms.TRACK_CYCLES * ms.CYCLE)
            assert any(abs(t - sample) < 1e-15 and v == 1.0 for t, v in smp)
    assert "fe" in ms.schedule(2.5, "track")[1] and "ramp" in ms.schedule(2.5, "track")[1]
    assert steps == {(0.1, 2.4), (2.4, 0.1)}


def test_schedule_holds_the_previous_code():
    waves, reads, _ = ms.schedule(2.5, "track")
    previous, level, at = reads["memory"][0]
    assert (previous, level) == (0.1, 2.4)
    sample = at - ms.READ_AFTER_SAMPLE
    before = sample - 5 * ms.CYCLE
    code = sum(int(ms.value_at([t for t, _ in waves[f"b{b}"].points] + [1.0],
                               [v for _, v in waves[f"b{b}"].points] + [waves[f"b{b}"].points[-1][1]],
                               before)) << b for b in range(10))
    assert code == ms.code_of(0.1, 2.5) == 40


def test_code_of_levels():
    assert ms.code_of(1.25, 2.5) == 512
    assert ms.code_of(0.1, 2.5) == 40
    assert ms.code_of(2.4, 2.5) == 983
    assert ms.code_of(2.6, 2.5) == 1023
    assert ms.bits_of(512) == [1] + [0] * 9
    assert ms.bits_of(1) == [0] * 9 + [1]


def test_capacitances_from_known_currents():
    omega = 2 * math.pi * ms.CDAC_FREQUENCY
    unit = 6.32e-15
    currents = {f"b{b}": (0.0, omega * unit * 2 ** b) for b in range(10)}
    currents["bd"] = (0.0, omega * unit)
    currents["top"] = (0.0, -omega * (1024 * unit + 100e-15))
    values = ms.capacitances(currents, ms.CDAC_FREQUENCY)
    assert values["weights_f"][0] == pytest.approx(512 * unit)
    assert values["weights_f"][-1] == pytest.approx(unit)
    assert values["dummy_f"] == pytest.approx(unit)
    assert values["top_f"] == pytest.approx(100e-15, rel=1e-6)


def test_capacitances_fail_on_sign_loss_or_missing_bit():
    omega = 2 * math.pi * ms.CDAC_FREQUENCY
    currents = {f"b{b}": (0.0, omega * 1e-15 * 2 ** b) for b in range(10)}
    currents["bd"] = (0.0, omega * 1e-15)
    currents["top"] = (0.0, omega * 1125e-15)                   # the top plate's sign flipped
    with pytest.raises(ms.MeasureError):
        ms.capacitances(currents, ms.CDAC_FREQUENCY)
    currents["top"] = (0.0, -omega * 1125e-15)
    del currents["b3"]
    with pytest.raises(ms.MeasureError):
        ms.capacitances(currents, ms.CDAC_FREQUENCY)


def test_cap_lines_from_a_log():
    with open(case("modelsim_cdac_log.txt")) as f:
        currents = ms.parse_caps(f.read())
    values = ms.capacitances(currents, ms.CDAC_FREQUENCY)
    assert values["weights_f"][0] == pytest.approx(3.2358e-12, rel=1e-4)
    assert values["weights_f"][9] == pytest.approx(6.320e-15, rel=1e-3)
    assert values["top_f"] == pytest.approx(100e-15, rel=1e-3)
    with open(case("modelsim_cdac_log_garbled.txt")) as f:
        with pytest.raises(ms.MeasureError):
            ms.parse_caps(f.read())


def single_pole(s0, pole, low=1.0, high=1e11, per_decade=50):
    decades = math.log10(high / low)
    n = int(decades * per_decade) + 1
    frequency = [low * 10 ** (k / per_decade) for k in range(n)]
    return frequency, [math.sqrt(s0 / (1 + (f / pole) ** 2)) for f in frequency]


def test_noise_integration_single_pole():
    s0, pole = (20e-9) ** 2, 10e6
    frequency, density = single_pole(s0, pole)
    rms = ms.integrate_noise(frequency, density, 1.0, 1e11)
    assert rms == pytest.approx(math.sqrt(s0 * pole * math.pi / 2), rel=2e-3)
    below = ms.integrate_noise(frequency, density, 1.0, pole)
    assert below == pytest.approx(math.sqrt(s0 * pole * math.pi / 4), rel=2e-3)


def test_noise_band_outside_spectrum_fails():
    frequency, density = single_pole(1e-16, 1e6, low=100.0, high=1e9)
    with pytest.raises(ms.MeasureError):
        ms.integrate_noise(frequency, density, 10.0, 1e8)
    with pytest.raises(ms.MeasureError):
        ms.integrate_noise(frequency, density, 1e3, 1e10)


def test_comparator_noise_divides_by_dc_gain(tmp_path):
    s0, pole, gain = (100e-9) ** 2, 20e6, 5.0
    frequency, output = single_pole(s0, pole, low=ms.NOISE_LOW / 10, high=ms.NOISE_HIGH * 10)
    inputs = [o / gain for o in output]
    path = tmp_path / "noise.txt"
    write_table(path, ("frequency", "onoise", "inoise"), zip(frequency, output, inputs))
    noise, got = ms.comparator_noise(ms.read_table(path, ("frequency", "onoise", "inoise")))
    assert got == pytest.approx(gain)
    assert noise == pytest.approx(math.sqrt(s0 * pole * math.pi / 2) / gain, rel=5e-3)


def test_noise_table_from_a_log_garbled_or_missing():
    table = ms.read_table(case("modelsim_noise.txt"), ("frequency", "onoise", "inoise"))
    noise, gain = ms.comparator_noise(table)
    assert gain == pytest.approx(5.386, rel=1e-3)
    assert noise == pytest.approx(227.0e-6, rel=0.01)
    with pytest.raises(ms.MeasureError):
        ms.read_table(case("modelsim_noise_garbled.txt"), ("frequency", "onoise", "inoise"))
    with pytest.raises(ms.MeasureError):
        ms.read_table(case("modelsim_absent.txt"), ("frequency", "onoise", "inoise"))


def test_noise_solver_check():
    ms.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(ms.MeasureError):
        ms.check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(ms.MeasureError):
        ms.check_solver("No. of Data Rows : 205\n")
    with pytest.raises(ms.MeasureError):
        ms.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")


def test_read_table_rejects_short_rows_and_nan(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(ms.MeasureError):
        ms.read_table(path, ("time", "a"))
    path.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(ms.MeasureError):
        ms.read_table(path, ("time", "a"))
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(ms.MeasureError):
        ms.read_table(path, ("time", "a"))


def test_transient_cut_short_fails(tmp_path):
    rows, ramp = ramp_table(tau=7e-9, offset=-1.2)
    path = tmp_path / "track.txt"
    write_table(path, ms.TRACK_COLUMNS, rows[: len(rows) // 2])
    table = ms.read_table(path, ms.TRACK_COLUMNS)
    with pytest.raises(ms.MeasureError):
        ms.analyse_track(table, {"fe": 0.5e-6, "ramp": ramp, "reference": {}, "memory": []}, rows[-1][0])


def test_buffer_sweep_length():
    vin = [0.05 + 0.01 * k for k in range(316)]
    buffer = ms.analyse_buffer({"vin": vin, "vout": vin}, 3.3)
    assert len(buffer["vin"]) == 316
    with pytest.raises(ms.MeasureError):
        ms.analyse_buffer({"vin": vin[:-1], "vout": vin[:-1]}, 3.3)


def test_trim_figures_pick_code_and_residual():
    # a trim that moves the threshold by 1.4 mV a code, thresholds symmetric about zero in conversion
    inputs = {}
    for cal in (0, 1):
        for k in range(32):
            inputs[(k, cal)] = 2.8e-3 * (k - 15.5 - 0.5 * cal)
    preamp = {"attenuation": 0.95, "trim_gain": 0.5}
    found = {(16, 1): 0.5 * 2.8e-3 * (16 - 16)}
    offset_fe = 3.0e-3
    figures = ms.trim_figures(offset_fe, found, inputs, preamp)
    assert figures["step_v"] == pytest.approx(1.4e-3 / 0.95)
    assert len(figures["threshold_v"]) == 32 and len(figures["steps_v"]) == 31
    conversion = [0.5 * 2.8e-3 * (k - 15.5) for k in range(32)]
    assert figures["cal_code"] == 18
    nearest = min(range(32), key=lambda k: abs(offset_fe - conversion[k]))
    assert figures["cal_code"] == nearest
    assert figures["residual_v"] == pytest.approx((offset_fe - conversion[nearest]) / 0.95)
    negative = ms.trim_figures(-offset_fe, found, inputs, preamp)
    assert negative["cal_code"] < 16 < figures["cal_code"]
    assert negative["offset_fe_v"] == pytest.approx(-offset_fe / 0.95)


def test_schedule_puts_a_breakpoint_at_every_read():
    for part in ms.CHAINS:
        waves, reads, _ = ms.schedule(2.5, part)
        points = [t for t, _ in waves["vins"].points]
        times = [t for _, _, t in reads["memory"]] + list(reads["reference"].values())
        times += [reads["fe"]] if "fe" in reads else []
        for t in times:
            assert any(abs(p - t) < 1e-15 for p in points)


def uniform_inputs(segment=2.8e-3):
    return {(k, cal): segment * (k - 15.5 - 0.5 * cal) for cal in (0, 1) for k in range(32)}


@pytest.mark.parametrize("wide", [3, 28])
def test_trim_step_is_the_largest_wherever_it_lies(wide):
    inputs = uniform_inputs()
    for cal in (0, 1):
        for k in range(wide + 1, 32):
            inputs[(k, cal)] += 1.2e-3                             # one step 1.2 mV wider at the input
    figures = ms.trim_figures(0.0, {(16, 1): 0.0}, inputs, {"attenuation": 0.95, "trim_gain": 0.5})
    assert figures["step_v"] == pytest.approx((1.4e-3 + 0.6e-3) / 0.95)
    assert figures["steps_v"][wide] == pytest.approx((1.4e-3 + 0.6e-3) / 0.95)
    assert max(figures["steps_v"]) == figures["steps_v"][wide]


def test_model_scalars_pick_the_worst_memory_error_by_magnitude():
    from bench import model
    params = {"vmid_v": 1.25, "comparator": {"noise_v": 200e-6},
              "tracking": {"tau_s": [7e-9, 9e-9, 6e-9]},
              "trim": {"step_v": 1.4e-3, "residual_v": -0.5e-3, "cal_code": 17}}
    for errors, worst in (([0.02e-3, -0.05e-3, 0.03e-3], -0.05), ([0.05e-3, -0.02e-3, -0.03e-3], 0.05)):
        params["memory"] = {"error_v": errors}
        values = model.scalars(params)
        assert values["memory_worst_mv"] == pytest.approx(worst)
    assert values["tau_min_ns"] == pytest.approx(6.0) and values["tau_max_ns"] == pytest.approx(9.0)
    assert values["cmp_noise_uv"] == pytest.approx(200.0)
    assert values["trim_residual_mv"] == pytest.approx(-0.5)


def test_ramp_eases_to_full_slope_and_back():
    wave = ms.Wave(0.05)
    wave.ramp(1e-6, 2.45, ms.SLOPE, 160e-9)
    top = wave.points[-1][0]
    wave.ramp(top, 0.05, ms.SLOPE, 160e-9)
    points = wave.points
    assert points[-1][1] == pytest.approx(0.05) and max(v for _, v in points) == pytest.approx(2.45)
    slopes = [(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])]
    assert max(slopes) == pytest.approx(ms.SLOPE, rel=1e-6)
    assert min(slopes) == pytest.approx(-ms.SLOPE, rel=1e-6)
    assert abs(slopes[1]) < 0.05 * ms.SLOPE                   # starts from rest
    assert abs(slopes[-1]) < 0.05 * ms.SLOPE
    with pytest.raises(ms.MeasureError):
        ms.Wave(0.0).ramp(0.0, 0.1, ms.SLOPE, 1e-6)           # too short to ease in and out


def test_schedule_times_rise_strictly():
    for part in ms.CHAINS:
        waves, _, t_end = ms.schedule(2.5, part)
        for name, wave in waves.items():
            times = [float(f"{t:.10g}") for t, _ in wave.points]
            assert all(b > a for a, b in zip(times, times[1:])), name
            assert times[-1] < t_end


def test_track_run_takes_the_solver_and_step_in_turn():
    assert ms.TRACK_SOLVERS[0] == (ms.SOLVERS[0], ms.MAX_STEP)
    assert ms.TRACK_SOLVERS[1] == (ms.TIGHT, ms.MAX_STEP) and "vntol=1e-6 chgtol=1e-16" in ms.TIGHT
    assert ms.TRACK_SOLVERS[-1][1] == pytest.approx(5e-9)
    text = ms.track_run("h.spice", "n.spice", "", 1.2, 2.5, "", *ms.TRACK_SOLVERS[-1])
    assert [line for line in text.splitlines() if line.startswith("tran ")][0].endswith(" 5e-09")
    text = ms.track_run("h.spice", "n.spice", "", 1.2, 2.5, ".nodeset v(vmid)=1.25\n")
    assert [line for line in text.splitlines() if line.startswith("tran ")][0].endswith(" 5e-08")
    assert text.splitlines()[:2] == [".include h.spice", ".include n.spice"]


def test_track_run_drives_every_source_of_the_deck():
    with open(os.path.join(ms.TB, "model_track.spice")) as f:
        deck = f.read()
    text = ms.track_run("h.spice", "n.spice", "", 1.2, 2.5, ".nodeset v(vmid)=1.25\n")
    driven = {line.split()[1] for line in text.splitlines() if line.startswith("V")}
    buffered = {line.split()[2] for line in deck.splitlines() if line.endswith("sg13g2_buf_2")}
    assert buffered | {"vins"} == driven
    assert ".include track_run.spice" in deck.splitlines()
    assert ".nodeset v(vmid)=1.25" in text.splitlines()
    assert ".include track_nodesets.spice" in deck.splitlines()


def test_cdac_deck_drives_each_pin_at_the_frequency_read():
    with open(os.path.join(ms.TB, "model_cdac.spice")) as f:
        deck = f.read().splitlines()
    assert [line.split()[2] for line in deck if line.startswith("echo")] == ms.CDAC_DRIVES
    sweeps = [line.split() for line in deck if line.startswith("ac ")]
    assert len(sweeps) == len(ms.CDAC_DRIVES)
    assert all(sweep[:3] == ["ac", "lin", "1"] and float(sweep[3]) == float(sweep[4]) == ms.CDAC_FREQUENCY
               for sweep in sweeps)


def test_noise_deck_band_covers_the_integration():
    with open(os.path.join(ms.TB, "model_noise.spice")) as f:
        line = [x for x in f.read().splitlines() if x.startswith("noise ")][0]
    low, high = float(line.split()[-2]), float(line.split()[-1])
    assert low < ms.NOISE_LOW and high > ms.NOISE_HIGH
    assert line.split()[-4] == "dec"


def test_front_end_offset_is_top_less_vcm(tmp_path):
    rows, ramp = ramp_table(tau=7e-9, offset=-1.2)
    # top 1.7 mV above vcm around the calibration read
    rows = [(t, vin, bot, top + (1.7e-3 if t < 0.8e-6 else 0.0), vcm) for t, vin, bot, top, vcm in rows]
    path = tmp_path / "track.txt"
    write_table(path, ms.TRACK_COLUMNS, rows)
    table = ms.read_table(path, ms.TRACK_COLUMNS)
    found = ms.analyse_track(table, {"fe": 0.5e-6, "ramp": ramp, "reference": {}, "memory": []}, rows[-1][0])
    assert found["offset_fe"] == pytest.approx(1.7e-3, abs=1e-9)
