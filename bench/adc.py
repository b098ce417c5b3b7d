#!/usr/bin/env python3
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time

from bench import adcmeas as am
from bench import timing
from model import sar10
from bench import spice
from bench.spice import MeasureError

# sequencer timing
PERIOD = 250e-9
RAMP_CYCLES = 8
RAMP_TIME = RAMP_CYCLES * PERIOD
# rst_n rises 60 ns after the 4th rising edge past the ramp
RELEASE_TIME = RAMP_TIME + 4 * PERIOD + 60e-9
SYNC_CYCLES = 2
CAL_CYCLES = 46                 # CAL_TRACK (40) + sample + settle + 5 decisions
CONVERSION_CYCLES = 16

# the input of each conversion, in two ngspice runs side by side
# 1.25 V sits on a code edge and reads -0.50 LSB whatever the residual, so a bin centre near mid-scale is added.
# Each run powers up and calibrates on its own. The input sits at 0.1 V through power-up in both, and the second
# run moves it to 2.4 V while the inmux holds vmid, so that both runs calibrate alike.
REFERENCE = 2.5
MID_CENTRE = (512 + 0.5) * REFERENCE / 1024
INPUTS = [0.1, 1.25, 2.4, MID_CENTRE]
RUNS = [[0.1, 1.25], [2.4, MID_CENTRE]]
POWER_UP_INPUT = 0.1
NAMES = {0.1: "0v1", 1.25: "1v25", 2.4: "2v4"}
RECAL_INPUT = 2.4
# Calibration leaves the DAC at mid-code, so the first conversion of a run tracks from there.
AFTER_CALIBRATION = REFERENCE / 2
RESET_CYCLE = 8                 # the conversion cycle that the short reset cuts

# solver
# reltol and chgtol are tighter than the defaults, which stopped the fast corner with 'timestep too small' at a
# control edge (13.5 us, d_b9). Gear, not trapezoidal integration: trap stopped a mismatch sample at slow in the
# ramp with 'timestep too small'.
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12 vntol=1e-5 chgtol=1e-15 klu"
# ngspice cuts trtol from 7 to 1 whenever the deck holds XSPICE devices (the bridges and d_cosim). xtrtol sets it
# to twice the default of 7, which takes a sixth fewer Newton iterations than 7 and gives the same codes.
TRUNCATION = 14


def edge(k):
    return k * PERIOD


def first_release_edge():
    return RAMP_CYCLES + 5


def cal_done_edge(release_edge):
    return release_edge + SYNC_CYCLES - 1 + CAL_CYCLES


def schedule(inputs=None, recal=False):
    """Input steps, reset pulses and the end of one run, from the sequencer's fixed timing.

    Conversion j (0-based) after a calibration that ends at edge k starts at edge k + 16 j, and its valid rises at
    k + 16 (j + 1). Each next input is applied in cycle 9 of the conversion before it, and the first in cycle 10
    of the calibration's tracking when it is not the power-up input."""
    k_cal = cal_done_edge(first_release_edge())
    t_cal_step = edge(first_release_edge() + 10) + 10e-9
    rst = [(0.0, 0), (RELEASE_TIME, 0), (RELEASE_TIME + 1e-9, 1)]
    if not recal:
        inputs = list(RUNS[0] if inputs is None else inputs)
        if not inputs:
            raise ValueError("a conversion run needs an input")
        steps = [(0.0, POWER_UP_INPUT)]
        if inputs[0] != POWER_UP_INPUT:
            steps.append((t_cal_step, inputs[0]))
        for j in range(1, len(inputs)):
            steps.append((edge(k_cal + CONVERSION_CYCLES * (j - 1) + 10) + 10e-9, inputs[j]))
        t_end = edge(k_cal + CONVERSION_CYCLES * len(inputs)) + PERIOD
        return {"vin": steps, "rst": rst, "inputs": inputs, "releases": [RELEASE_TIME], "t_end": t_end}

    # the input moves to 2.4 V while the inmux holds vmid, and the first conversion is cut by a one-cycle reset
    steps = [(0.0, POWER_UP_INPUT), (t_cal_step, RECAL_INPUT)]
    t_low = edge(k_cal + RESET_CYCLE + 1) + 10e-9
    t_high = t_low + PERIOD
    rst += [(t_low, 1), (t_low + 1e-9, 0), (t_high, 0), (t_high + 1e-9, 1)]
    k_release = k_cal + RESET_CYCLE + 3
    t_end = edge(cal_done_edge(k_release)) + PERIOD
    return {"vin": steps, "rst": rst, "inputs": [], "releases": [RELEASE_TIME, t_high], "t_end": t_end}


# a -1 dBFS sine near Nyquist, fs x 2039/4096, sampled at its peaks in one run and at its steepest points in the other
SINE_FREQUENCY = 250e3 * 2039 / 4096
SINE_AMPLITUDE = 10 ** (-1 / 20) * REFERENCE / 2
SINE_CONVERSIONS = 4
SINE_RUNS = {"peaks": math.pi / 2, "steepest": 0.0}
SAMPLE_AFTER_CAL = 5            # smp falls at the 5th rising edge after the one that raises cal_done


def sampling_instant(j):
    """The rising edge at which conversion j (0-based) of a run samples its input."""
    return edge(cal_done_edge(first_release_edge()) + CONVERSION_CYCLES * j + SAMPLE_AFTER_CAL)


SINE_POINT = 10e-9             # the sine as straight pieces, 9 uV from the curve at most


def sine_at(phase, t):
    """The source's value and slope (V/s) at time t, for a sine at `phase` at the first sampling instant."""
    omega = 2 * math.pi * SINE_FREQUENCY
    angle = phase + omega * (t - sampling_instant(0))
    return REFERENCE / 2 + SINE_AMPLITUDE * math.sin(angle), SINE_AMPLITUDE * omega * math.cos(angle)


def sine_schedule(phase):
    """A run whose input is the sine, at the given phase at the first conversion's sampling instant.

    The input sits at the power-up level until calibration tracks vmid, and then moves onto the sine in 20 ns: a
    sine source from time zero stopped the supply ramp with 'timestep too small' at vin."""
    plan = schedule([POWER_UP_INPUT] * SINE_CONVERSIONS)
    start = edge(first_release_edge() + 10) + 10e-9
    points = [(0.0, POWER_UP_INPUT), (start, POWER_UP_INPUT)]
    t = start + 20e-9
    while t < plan["t_end"] + SINE_POINT:
        points.append((t, sine_at(phase, t)[0]))
        t += SINE_POINT
    plan["source"] = "pwl(" + " ".join(f"{t:.10g} {v:.7g}" for t, v in points) + ")"
    plan["sine_phase"] = phase
    return plan


def sine_figures(runs, vref, converter):
    """Each sine conversion's code error against the source's value at its sampling instant, the model's, and the
    largest difference in each run. The sampling instant is where topsw's gate falls through half of avdd, some ns
    after the clock edge; the model's tracking lag is taken against the input at that same instant."""
    out = {}
    for name, (values, plan) in runs.items():
        previous = AFTER_CALIBRATION
        differences = []
        for j in range(SINE_CONVERSIONS):
            k = j + 1
            instant = am.need(values, f"tsm{k}")
            if not 0 <= instant - sampling_instant(j) < 20e-9:
                raise am.MeasureError(f"the sine's conversion {k} sampled {instant:.6g} s, not just after its edge")
            v, slope = sine_at(plan["sine_phase"], instant)
            out[f"{name}{k}_delay_ns"] = 1e9 * (instant - sampling_instant(j))
            code = am.code_from_bits([am.need(values, f"c{k}b{b}") for b in range(9, -1, -1)], 1.0)
            error = am.code_error_lsb(code, v, vref)
            model = float(converter.code_error_moving(v, slope, previous)[0])
            out[f"{name}{k}_vin_v"] = v
            out[f"{name}{k}_slope_v_per_us"] = slope * 1e-6
            out[f"{name}{k}_code"] = code
            out[f"{name}{k}_err_lsb"] = error
            out[f"{name}{k}_model_err_lsb"] = model
            differences.append(model - error)
            previous = v
        out[f"{name}_diff_lsb"] = am.largest_abs(differences)
    return out


def pwl(points, rise):
    """PWL text for steps at the given times, each with the given rise time."""
    out = []
    last = None
    for t, v in points:
        if last is None:
            out.append(f"0 {v}")
        else:
            out.append(f"{t:.12g} {last} {t + rise:.12g} {v}")
        last = v
    return " ".join(out)


def measures(plan):
    lines = []
    inputs = plan["inputs"]
    for k in range(1, len(inputs) + 1):
        lines.append(f"meas tran tv{k} when v(mvalid)=0.5 rise={k}")
        lines.append(f"let ts{k} = tv{k} + 125e-9")
        for b in range(9, -1, -1):
            lines.append(f"meas tran c{k}b{b} find v(mc{b}) at=$&ts{k}")
        # cycle 4, the sampling instant
        lines.append(f"let tq{k} = tv{k} - {11 * PERIOD:.6g} + 1e-9")
        lines.append(f"meas tran vi{k} find v(vin) at=$&tq{k}")
        if "sample_level" in plan:
            # the sampling instant itself: topsw's gate falling through half of avdd, a few ns after the edge
            lines.append(f"let te{k} = tv{k} - {11 * PERIOD:.6g}")
            lines.append(f"meas tran tsm{k} when v(xana.xtop.sn)={plan['sample_level']:.6g} fall=1 td=$&te{k}")
    for n in range(1, len(plan["releases"]) + 1):
        lines.append(f"meas tran tcal{n} when v(mcald)=0.5 rise={n}")
        lines.append(f"let tt{n} = tcal{n} + 10e-9")
        for b in range(4, -1, -1):
            lines.append(f"meas tran tr{n}b{b} find v(mt{b}) at=$&tt{n}")
    if inputs:
        n = len(inputs)
        lines.append(f"meas tran qdd integ i(vavdd) from=$&tcal1 to=$&tv{n}")
        lines.append("meas tran vrefm find v(vref) at=$&tv1")

        # rail excursions from reset release to the end
        window = f"from={RELEASE_TIME:.6g} to={plan['t_end']:.6g}"
        lines.append("let bufover = v(xana.bufout) - v(avdd)")
        lines.append("let busover = v(xana.bus) - v(avdd)")
        lines.append(f"meas tran bufout_top max bufover {window}")
        lines.append(f"meas tran bufout_bottom min v(xana.bufout) {window}")
        lines.append(f"meas tran bus_top max busover {window}")
        lines.append(f"meas tran bus_bottom min v(xana.bus) {window}")
    return lines


def prints(plan):
    out = []
    for k in range(1, len(plan["inputs"]) + 1):
        out.append(f"tv{k} ts{k} vi{k} " + " ".join(f"c{k}b{b}" for b in range(10)))
        if "sample_level" in plan:
            out.append(f"tsm{k}")
    calibrations = range(1, len(plan["releases"]) + 1)
    out.append(" ".join(f"tcal{n}" for n in calibrations))
    out.append(" ".join(f"tr{n}b{b}" for n in calibrations for b in range(5)))
    if plan["inputs"]:
        out.append("qdd vrefm bufout_top bufout_bottom bus_top bus_bottom")
    return out


def deck(header, netlist, root, vvp, plan):
    rst_pwl = " ".join(f"{t:.12g} {{{v}*dvdd}}" for t, v in plan["rst"])
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    controls = ["cal", "trk", "smp", "ck", "t4", "t3", "t2", "t1", "t0"] + [f"b{b}" for b in range(9, -1, -1)]
    buffers = "\n".join(f"Xbf_{c} d_{c} a_{c} dvdd 0 sg13g2_buf_2" for c in controls)   # kit order: X A VDD VSS
    saves = ["v(vin)", "v(vref)", "i(vavdd)", "v(mvalid)", "v(mcald)"]
    saves += [f"v(mt{b})" for b in range(5)]
    if plan["inputs"]:
        saves += [f"v(mc{b})" for b in range(10)]
        saves += ["v(avdd)", "v(xana.bufout)", "v(xana.bus)"]
    if "sample_level" in plan:
        saves.append("v(xana.xtop.sn)")
    return f"""adc bench: nukrail_sar10 on transistors with sar_seq in d_cosim
.include {header}
.include {netlist}
.include {os.path.join(root, 'analog/sar_analog.spice')}
.include {stdcell}
.option {OPTIONS}

* supplies, vref and ibias
* They ramp up together from zero over {RAMP_TIME * 1e6:.3g} us. ngspice finds no DC operating point for the macro (Newton,
* gmin and source stepping fail, and the transient operating point fails with d_cosim in the deck), so the run
* starts from zero. Each supply has 1 Ohm and 100 pF at the macro's pins: with ideal sources the fast corner
* stopped with 'timestep too small' at control edges.
Vavdd avdds 0 pwl(0 0 {RAMP_TIME:.6g} {{vdd}})
Ravdd avdds avdd 1
Cavdd avdd 0 100p
Vdvdd dvdds 0 pwl(0 0 {RAMP_TIME:.6g} {{dvdd}})
Rdvdd dvdds dvdd 1
Cdvdd dvdd 0 100p
Vrefs vrefs 0 pwl(0 0 {RAMP_TIME:.6g} {{vref}})
Rref vrefs vref 1
Vib ibs 0 pwl(0 0 {RAMP_TIME:.6g} {{vdd}})
Iib ibs ibias pwl(0 0 {RAMP_TIME:.6g} 10u)

* input, steps with 20 ns edges through 1 kOhm
Vins vins 0 {plan.get('source') or 'pwl(' + pwl(plan['vin'], 20e-9) + ')'}
Rin vins vin 1k

* clock (4 MHz, 50 %, 1 ns edges) and reset at dvdd level
Vclk clk 0 pulse(0 {{dvdd}} 0 1n 1n 124n 250n)
Vrst rst_n 0 pwl({rst_pwl})

* sequencer
* The bridges have one threshold at dvdd/2. With a band between in_low and in_high the bridge passes X on every
* edge, and Icarus takes 0->X and X->1 as two rising edges.
.model seq d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model a2d adc_bridge in_low={{0.5*dvdd}} in_high={{0.5*dvdd}} rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high={{dvdd}} out_undef={{0.5*dvdd}} t_rise=100p t_fall=100p
.model d2m dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
aad [clk rst_n compq] [dclk drst dcomp] a2d
aseq [dclk drst dcomp] [dcal dtrk dsmp dck dt4 dt3 dt2 dt1 dt0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dcald] seq
ada [{' '.join('d' + c for c in controls)}] [{' '.join('a_' + c for c in controls)}] d2a

* kit buffers from the sequencer
{buffers}

* macro
Xana vin vref ibias d_cal d_trk d_smp d_ck d_t4 d_t3 d_t2 d_t1 d_t0 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2
+ d_b1 d_b0 compb dvdd avdd 0 sar_analog

* comparator result back through a kit inverter
Xinv compq compb dvdd 0 sg13g2_inv_1

* digital outputs as 0/1 V waveforms, for measurement only
amo [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dcald dt4 dt3 dt2 dt1 dt0] [mc9 mc8 mc7 mc6 mc5 mc4 mc3
+ mc2 mc1 mc0 mvalid mcald mt4 mt3 mt2 mt1 mt0] d2m

.control
set num_threads=1
set xtrtol={TRUNCATION}
save {' '.join(saves)}
tran 1n {plan['t_end']:.9g} 0 5n uic
{chr(10).join(measures(plan))}
{chr(10).join('print ' + p for p in prints(plan))}
.endc
.end
"""


def calibration_figures(values, releases):
    out = {}
    cycles = []
    for n, t_release in enumerate(releases, start=1):
        cycles.append(am.cycles_between(t_release, am.need(values, f"tcal{n}"), PERIOD))
        bits = [am.need(values, f"tr{n}b{b}") for b in range(4, -1, -1)]
        out[f"trim_cal{n}"] = am.code_from_bits([0] * 5 + bits, 1.0)
    out["cal_cycles"] = am.slowest(cycles)
    return out, cycles


def figures(runs, vref):
    """The adc bench's figures from the printed values of its runs, [(values, plan), ...] in the order of RUNS.

    Conversions are numbered in the order of INPUTS. The first run gives the calibration figures, cal_cycles is the
    slowest calibration of any run, and each later run's trim code is printed under its own name. MeasureError on
    anything missing."""
    if not runs:
        raise am.MeasureError("no runs")
    conversions = {}
    for values, plan in runs:
        for j, vin in enumerate(plan["inputs"], start=1):
            if vin not in INPUTS or vin in conversions:
                raise am.MeasureError(f"a conversion of {vin} V is not in the bench's inputs or comes twice")
            code = am.code_from_bits([am.need(values, f"c{j}b{b}") for b in range(9, -1, -1)], 1.0)
            vpin = am.need(values, f"vi{j}")
            conversions[vin] = (vpin, code, am.code_error_lsb(code, vpin, vref))
    if len(conversions) != len(INPUTS):
        raise am.MeasureError("a conversion of the bench's inputs is missing")
    out = {}
    for k, vin in enumerate(INPUTS, start=1):
        out[f"conv{k}_vin_v"], out[f"conv{k}_code"], out[f"conv{k}_err_lsb"] = conversions[vin]
    for v, name in NAMES.items():
        out[f"code_err_{name}_lsb"] = conversions[v][2]
    out["err_max_lsb"] = am.largest_abs([error for _, _, error in conversions.values()])

    cycles = []
    for n, (values, plan) in enumerate(runs, start=1):
        calibration, run_cycles = calibration_figures(values, plan["releases"])
        cycles += run_cycles
        if n == 1:
            out["trim_cal1"] = calibration["trim_cal1"]
        else:
            out[f"run{n}_trim_cal1"] = calibration["trim_cal1"]
    out["cal_cycles"] = am.slowest(cycles)

    # the mean over every conversion of every run
    charge = 0.0
    duration = 0.0
    extremes = {"bufout_top": [], "bufout_bottom": [], "bus_top": [], "bus_bottom": []}
    for values, plan in runs:
        n = len(plan["inputs"])
        t_from, t_to = am.need(values, "tcal1"), am.need(values, f"tv{n}")
        if t_to <= t_from:
            raise am.MeasureError("the last valid comes before calibration done")
        charge += am.need(values, "qdd")
        duration += t_to - t_from
        for name in extremes:
            extremes[name].append(am.need(values, name))
    out["iavdd_ma"] = abs(am.mean_current_ma(charge, 0.0, duration))
    out["bufout_over_mv"], out["bufout_under_mv"] = am.excursion_mv(max(extremes["bufout_top"]),
                                                                    min(extremes["bufout_bottom"]))
    out["bus_over_mv"], out["bus_under_mv"] = am.excursion_mv(max(extremes["bus_top"]), min(extremes["bus_bottom"]))
    return out


def previous_inputs():
    """The input before each of INPUTS, whose code the DAC holds when that conversion starts to track."""
    previous = {}
    for inputs in RUNS:
        for j, vin in enumerate(inputs):
            previous[vin] = inputs[j - 1] if j else AFTER_CALIBRATION
    return previous


def model_figures(figs, converter):
    """The model's code error for each conversion of the run, at the input the pin had when it was sampled, and
    the largest difference from the transistors'."""
    previous = previous_inputs()
    out = {}
    differences = []
    for k, vin in enumerate(INPUTS, start=1):
        vpin = figs[f"conv{k}_vin_v"]
        code = int(converter.code(vpin, previous[vin])[0])
        out[f"model_conv{k}_code"] = code
        out[f"model_conv{k}_err_lsb"] = code + 0.5 - vpin / converter.lsb
        # both errors are taken at the same input, so they differ by the codes alone
        differences.append(code - figs[f"conv{k}_code"])
    out["model_diff_lsb"] = am.largest_abs(differences)
    return out


def start_model(directory):
    """The model's block simulations at this corner, in a folder of their own beside the conversions."""
    folder = os.path.join(directory, "model")
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    log = open(os.path.join(folder, "model.log"), "w")
    process = subprocess.Popen([sys.executable, "-m", "bench.model"], env=environment,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, folder


def read_model(folder, seed):
    try:
        with open(os.path.join(folder, "params.json")) as f:
            params = json.load(f)
        return sar10.Converter(params, seed)
    except (OSError, ValueError, sar10.ModelError) as error:
        raise am.MeasureError(f"the model's parameters: {error}") from None


def recal_figures(values, plan):
    """The adc_recal bench's figures: trim code after the short reset less the first, and its cycles."""
    out, cycles = calibration_figures(values, plan["releases"])
    if len(cycles) != 2:
        raise am.MeasureError("the recalibration run has two calibrations")
    out["trim_shift_codes"] = am.trim_shift(out["trim_cal1"], out["trim_cal2"])
    out["cal_cycles_after_short_reset"] = cycles[1]
    return out


def failed(text):
    lower = text.lower()
    if "simulation interrupted" in lower or "timestep too small" in lower:
        return True
    return any(line.strip().lower().startswith("error") for line in text.splitlines())


def simulate(folders, deck_name, log_name):
    """Run ngspice in each folder side by side; the wall time of each run, or None where it failed.

    A failed run stops the others."""
    logs = [open(os.path.join(folder, log_name), "w") for folder in folders]
    start = time.time()
    processes = [subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                 for folder, log in zip(folders, logs)]
    walls = [None] * len(processes)
    try:
        while None in walls:
            for i, process in enumerate(processes):
                if walls[i] is None and process.poll() is not None:
                    walls[i] = time.time() - start
            if any(process.returncode not in (None, 0) for process in processes):
                break
            if None in walls:
                time.sleep(0.5)
    finally:
        for process in processes:
            if process.poll() is None:
                process.terminate()
                process.wait()
        for log in logs:
            log.close()
    return [wall if process.returncode == 0 else None for wall, process in zip(walls, processes)]


def main():
    root = os.getcwd()
    recal = "--recal" in sys.argv
    sine = "--sine" in sys.argv
    name = "adc_recal" if recal else "adc_sine" if sine else "adc"
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        print(f"{name}: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    if not vref > 0:
        print(f"{name}: SIGNOFF_VREF missing", file=sys.stderr)
        return 2

    vvp = os.path.join(directory, "sar_seq.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp] + timing.SEQUENCER,
                            capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1

    # one folder a run, each with its deck, start-up file and sequencer
    if recal:
        plans = [schedule(recal=True)]
        folders = [directory]
    elif sine:
        plans = [sine_schedule(phase) for phase in SINE_RUNS.values()]
        for plan in plans:
            plan["sample_level"] = 0.5 * float(os.environ["SIGNOFF_VDD"])
        folders = [os.path.join(directory, run) for run in SINE_RUNS]
    else:
        plans = [schedule(inputs) for inputs in RUNS]
        folders = [os.path.join(directory, f"run{n}") for n in range(1, len(RUNS) + 1)]
    deck_name = f"{name}.sp"
    for folder, plan in zip(folders, plans):
        os.makedirs(folder, exist_ok=True)
        if folder != directory:
            shutil.copy(vvp, folder)
        with open(os.path.join(folder, deck_name), "w") as f:
            # ngspice lower-cases the paths in a model line, so the sequencer is named relative to the run folder
            f.write(deck(header, netlist, root, os.path.basename(vvp), plan))
        spice.write_spiceinit(folder)
    if "--deck-only" in sys.argv:
        for folder in folders:
            print(os.path.join(folder, deck_name))
        return 0

    # a time-out ends the bench with SIGTERM, which must end its ngspice runs and the model's as well
    signal.signal(signal.SIGTERM, lambda signum, frame: sys.exit(1))
    log_name = f"{name}.log"
    model = None if recal else start_model(directory)
    try:
        walls = simulate(folders, deck_name, log_name)
        if model:
            model[0].wait()
    finally:
        if model:
            if model[0].poll() is None:
                model[0].terminate()
                model[0].wait()
            model[1].close()
    runs = []
    for folder, plan, wall in zip(folders, plans, walls):
        log = os.path.join(folder, log_name)
        text = open(log).read()
        if wall is None or failed(text):
            print(f"{name}: ngspice failed; see {log}", file=sys.stderr)
            return 1
        try:
            runs.append((am.parse_values(text), plan))
        except am.MeasureError as e:
            print(f"{name}: {e}; see {log}", file=sys.stderr)
            return 1
    if model and model[0].returncode != 0:
        print(f"{name}: the model's block simulations failed; see {model[2]}/model.log", file=sys.stderr)
        return 1
    try:
        if recal:
            figs = recal_figures(*runs[0])
        else:
            converter = read_model(model[2], int(os.environ.get("SIGNOFF_SEED") or 1))
            if sine:
                figs = sine_figures(dict(zip(SINE_RUNS, runs)), vref, converter)
            else:
                figs = figures(runs, vref)
                figs.update(model_figures(figs, converter))
    except am.MeasureError as e:
        print(f"{name}: {e}; see {', '.join(os.path.join(f, log_name) for f in folders)}", file=sys.stderr)
        return 1

    conversions = 0 if recal or sine else len(INPUTS)
    for k in range(1, conversions + 1):
        print(f"# conversion {k}: vin {figs[f'conv{k}_vin_v']:.4f} V, code {figs[f'conv{k}_code']}, "
              f"code error {figs[f'conv{k}_err_lsb']:+.3f} LSB")
    for key, v in figs.items():
        print(f"{key} = {v:.6g}")
    print(f"# ngspice took {', '.join(f'{wall:.0f} s' for wall in walls)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
