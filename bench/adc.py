#!/usr/bin/env python3
import json
import math
import os
import shutil
import signal
import subprocess
import sys

from bench import adcmeas as am
from bench import spice
from bench import timing
from model import sar10

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tb", "adc.spice")
PERIOD = timing.PERIOD

# the supplies ramp up over 8 cycles (supply_ramp in tb/adc.spice), and rst_n rises after the 4th edge past the ramp
RAMP_CYCLES = 8
RAMP_TIME = RAMP_CYCLES * PERIOD
RELEASE_TIME = RAMP_TIME + 4 * PERIOD + timing.RELEASE
# inputs move this long after a rising edge of the clock
INPUT_DELAY = 10e-9

# the input of each conversion, in two ngspice runs side by side
# 1.25 V sits on a code edge and reads -0.50 LSB whatever the residual, so a bin centre near mid-scale is added.
# Each run powers up and calibrates on its own. The input sits at 0.1 V through power-up in both, and the second
# run moves it to 2.4 V while the inmux holds vmid, so that both runs calibrate alike.
# After its conversions the first run goes on to a 2.4 V conversion that a one-cycle reset cuts in its cycle 8,
# and calibrates again. The conversions keep the inputs before them: the pin read at the sampling edge moved by
# 0.02 LSB when the bin centre followed 1.25 V in place of 2.4 V.
REFERENCE = 2.5
MID_CENTRE = (512 + 0.5) * REFERENCE / 1024
INPUTS = [0.1, 1.25, 2.4, MID_CENTRE]
RUNS = [[0.1, 1.25], [2.4, MID_CENTRE]]
POWER_UP_INPUT = 0.1
NAMES = {0.1: "0v1", 1.25: "1v25", 2.4: "2v4"}
RECAL_RUN = 0
RECAL_INPUT = 2.4
RESET_CYCLE = 8
# bin centres near each end and near mid-scale, converted by `make adc-centres` after one calibration
# At 0.1 and 2.4 V, 0.04 LSB from a code edge, a shift of 0.1 mV shows as a whole code; at a bin centre a code
# apart means half an LSB or more.
CENTRE_CODES = [41, 512, 983]
CENTRES = [(code + 0.5) * REFERENCE / 1024 for code in CENTRE_CODES]
# Calibration leaves the DAC at mid-code, so the first conversion of a run tracks from there.
AFTER_CALIBRATION = REFERENCE / 2


def edge(k):
    return k * PERIOD


def first_release_edge():
    return RAMP_CYCLES + 5


def cal_done_edge(release_edge):
    return release_edge + timing.SYNC_CYCLES - 1 + timing.CAL_CYCLES


def cycle_edge(k_cal, j, cycle):
    """The rising edge that begins the given cycle of conversion j (0-based) after a calibration done at edge
    k_cal. Conversion j begins its cycle 0 at edge k_cal + 16 j + 1, and its valid rises as its cycle 15 begins."""
    return k_cal + timing.CONVERSION_CYCLES * j + 1 + cycle


def schedule(inputs=None, recal=False):
    """Input steps, reset pulses, calibrations and the end of one run, from the sequencer's timing.

    Each next input is applied in cycle 9 of the conversion before it, and the first in cycle 10 of the
    calibration's tracking when it is not the power-up input. With recal, 2.4 V follows as the last valid rises,
    and a one-cycle reset in cycle 8 of its conversion starts a second calibration."""
    inputs = list(RUNS[0] if inputs is None else inputs)
    if not inputs:
        raise ValueError("a conversion run needs an input")
    k_cal = cal_done_edge(first_release_edge())
    steps = [(0.0, POWER_UP_INPUT)]
    if inputs[0] != POWER_UP_INPUT:
        steps.append((edge(first_release_edge() + 10) + INPUT_DELAY, inputs[0]))
    for j, vin in enumerate(inputs[1:]):
        steps.append((edge(cycle_edge(k_cal, j, 9)) + INPUT_DELAY, vin))
    if recal:
        # after the last valid, so that the AVDD current while converting holds no step of the input
        last_valid = cycle_edge(k_cal, len(inputs) - 1, timing.CONVERSION_CYCLES - 1)
        steps.append((edge(last_valid) + INPUT_DELAY, RECAL_INPUT))
    rst = [(0.0, 0), (RELEASE_TIME, 0), (RELEASE_TIME + 1e-9, 1)]
    releases = [RELEASE_TIME]
    conversions_end = edge(cycle_edge(k_cal, len(inputs) - 1, timing.CONVERSION_CYCLES - 1)) + PERIOD
    t_end = conversions_end
    if recal:
        k_low = cycle_edge(k_cal, len(inputs), RESET_CYCLE)
        t_low = edge(k_low) + timing.RELEASE
        t_high = t_low + PERIOD
        rst += [(t_low, 1), (t_low + 1e-9, 0), (t_high, 0), (t_high + 1e-9, 1)]
        releases.append(t_high)
        t_end = edge(cal_done_edge(k_low + 2)) + PERIOD
    return {"vin": steps, "rst": rst, "inputs": inputs, "releases": releases, "conversions_end": conversions_end,
            "t_end": t_end}


def plans():
    return [schedule(inputs, recal=n == RECAL_RUN) for n, inputs in enumerate(RUNS)]


def centres_plan():
    return schedule(CENTRES)


def conversion_code(values, k):
    """The code of conversion k of a run, from its printed bits."""
    return am.code_from_bits([am.need(values, f"c{k}b{b}") for b in range(9, -1, -1)], 1.0)


# a -1 dBFS sine near Nyquist, fs x 2039/4096, sampled at its peaks in one run and at its steepest points in the other
SINE_FREQUENCY = 250e3 * 2039 / 4096
SINE_AMPLITUDE = 10 ** (-1 / 20) * REFERENCE / 2
SINE_CONVERSIONS = 4
SINE_RUNS = {"peaks": math.pi / 2, "steepest": 0.0}


def sampling_instant(j):
    """The rising edge at which conversion j (0-based) of a run samples its input."""
    return edge(cycle_edge(cal_done_edge(first_release_edge()), j, timing.SAMPLE_CYCLE))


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
    start = edge(first_release_edge() + 10) + INPUT_DELAY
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
            code = conversion_code(values, k)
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
        lines.append(f"let ts{k} = tv{k} + {PERIOD / 2:.6g}")
        for b in range(9, -1, -1):
            lines.append(f"meas tran c{k}b{b} find v(mc{b}) at=$&ts{k}")
        # the sampling edge, 1 ns into cycle 4
        before = (timing.CONVERSION_CYCLES - 1 - timing.SAMPLE_CYCLE) * PERIOD
        lines.append(f"let tq{k} = tv{k} - {before:.6g} + 1e-9")
        lines.append(f"meas tran vi{k} find v(vin) at=$&tq{k}")
        if "sample_level" in plan:
            # the sampling instant itself: topsw's gate falling through half of avdd, a few ns after the edge
            lines.append(f"let te{k} = tv{k} - {before:.6g}")
            lines.append(f"meas tran tsm{k} when v(xana.xtop.sn)={plan['sample_level']:.6g} fall=1 td=$&te{k}")
    for n in range(1, len(plan["releases"]) + 1):
        lines.append(f"meas tran tcal{n} when v(mcald)=0.5 rise={n}")
        lines.append(f"let tt{n} = tcal{n} + 10e-9")
        for b in range(4, -1, -1):
            lines.append(f"meas tran tr{n}b{b} find v(mt{b}) at=$&tt{n}")
    n = len(inputs)
    lines.append(f"meas tran qdd integ i(vavdd) from=$&tcal1 to=$&tv{n}")
    lines.append("meas tran vrefm find v(vref) at=$&tv1")

    # rail excursions from reset release to the end of the conversions
    window = f"from={RELEASE_TIME:.6g} to={plan['conversions_end']:.6g}"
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
    out.append("qdd vrefm bufout_top bufout_bottom bus_top bus_bottom")
    return out


def run_include(header, netlist, plan):
    """adc_run.spice of one run: the corner's models, the leaves, the kit's cells, the input, the reset and the
    transient's end."""
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    source = plan.get("source") or "pwl(" + pwl(plan["vin"], 20e-9) + ")"
    rst = " ".join(f"{t:.12g} {{{v}*dvdd}}" for t, v in plan["rst"])
    saves = [f"v(mc{b})" for b in range(10)] + ["v(avdd)", "v(xana.bufout)", "v(xana.bus)"]
    if "sample_level" in plan:
        saves.append("v(xana.xtop.sn)")
    return f"""* models, leaves and kit cells
.include {header}
.include {netlist}
.include {stdcell}

* input, steps with 20 ns edges, and reset at dvdd level
Vins vins 0 {source}
Vrst rst_n 0 pwl({rst})

.control
set tend={plan['t_end']:.9g}
save {' '.join(saves)}
.endc
"""


def measure_include(plan):
    return "\n".join(measures(plan) + ["print " + p for p in prints(plan)]) + "\n"


def write_run(folder, header, netlist, vvp, plan, title):
    """A run folder: adc.sp, which includes tb/adc.spice, beside that deck's includes, the sequencer and the
    start-up file."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(vvp, os.path.join(folder, "sar_seq.vvp"))
    with open(os.path.join(folder, "adc_run.spice"), "w") as f:
        f.write(run_include(header, netlist, plan))
    with open(os.path.join(folder, "adc_measure.spice"), "w") as f:
        f.write(measure_include(plan))
    with open(os.path.join(folder, "adc.sp"), "w") as f:
        f.write(f"adc {title}\n.include {DECK}\n.end\n")
    spice.write_spiceinit(folder)


def calibration_figures(values, releases):
    """The trim code and the cycles from its reset release of each calibration of one run."""
    trims = []
    cycles = []
    for n, t_release in enumerate(releases, start=1):
        cycles.append(am.cycles_between(t_release, am.need(values, f"tcal{n}"), PERIOD))
        bits = [am.need(values, f"tr{n}b{b}") for b in range(4, -1, -1)]
        trims.append(am.code_from_bits([0] * 5 + bits, 1.0))
    return trims, cycles


def figures(runs, vref):
    """The adc bench's figures from the printed values of its runs, [(values, plan), ...] in the order of RUNS.

    Conversions are numbered in the order of INPUTS. cal_cycles is the slowest calibration of any run, the trim
    codes are printed under their run's name, and the run that calibrates twice gives trim_shift_codes. MeasureError
    on anything missing."""
    if not runs:
        raise am.MeasureError("no runs")
    conversions = {}
    for values, plan in runs:
        for j, vin in enumerate(plan["inputs"], start=1):
            if vin not in INPUTS or vin in conversions:
                raise am.MeasureError(f"a conversion of {vin} V is not in the bench's inputs or comes twice")
            code = conversion_code(values, j)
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
    recalibrations = []
    for n, (values, plan) in enumerate(runs, start=1):
        trims, run_cycles = calibration_figures(values, plan["releases"])
        cycles += run_cycles
        prefix = "" if n == 1 else f"run{n}_"
        for m, trim in enumerate(trims, start=1):
            out[f"{prefix}trim_cal{m}"] = trim
        if len(trims) == 2:
            recalibrations.append((trims, run_cycles))
    if len(recalibrations) != 1:
        raise am.MeasureError("one run must calibrate again after a short reset")
    (first, second), (_, after_reset) = recalibrations[0]
    out["trim_shift_codes"] = am.trim_shift(first, second)
    out["cal_cycles_after_short_reset"] = after_reset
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


def centre_figures(values, plan, vref, converter):
    """Each bin centre's code on transistors and in the model at the same pin input, the transistors' code less
    the model's, the difference of largest magnitude with its sign, and the calibration's trim code and cycles."""
    if plan["inputs"] != CENTRES:
        raise am.MeasureError("the run does not convert the bin centres")
    out = {}
    differences = []
    previous = [AFTER_CALIBRATION] + CENTRES[:-1]
    for k, vin in enumerate(CENTRES, start=1):
        code = conversion_code(values, k)
        vpin = am.need(values, f"vi{k}")
        model = int(converter.code(vpin, previous[k - 1])[0])
        out[f"centre{k}_vin_v"] = vpin
        out[f"centre{k}_code"] = code
        out[f"centre{k}_err_lsb"] = am.code_error_lsb(code, vpin, vref)
        out[f"centre{k}_model_code"] = model
        out[f"centre{k}_diff_codes"] = code - model
        differences.append(code - model)
    out["centre_diff_worst_codes"] = am.worst_abs(differences)
    trims, cycles = calibration_figures(values, plan["releases"])
    out["trim_cal1"], out["cal_cycles"] = trims[0], cycles[0]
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


def main():
    sine = "--sine" in sys.argv
    centres = os.environ.get("ADC_CENTRES") == "1"
    name = "adc_sine" if sine else "adc"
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

    # one folder a run
    if sine:
        runs = {run: sine_schedule(phase) for run, phase in SINE_RUNS.items()}
        for plan in runs.values():
            plan["sample_level"] = 0.5 * float(os.environ["SIGNOFF_VDD"])
        titles = {run: f"sine at its {run}" for run in runs}
    elif centres:
        runs = {"centres": centres_plan()}
        titles = {"centres": "bin centres of codes " + ", ".join(str(code) for code in CENTRE_CODES)}
    else:
        runs = {f"run{n}": plan for n, plan in enumerate(plans(), start=1)}
        titles = {}
        for run, plan in runs.items():
            titles[run] = " and ".join(f"{vin:.4g} V" for vin in plan["inputs"])
            if len(plan["releases"]) > 1:
                titles[run] += f", then a one-cycle reset during {RECAL_INPUT:.4g} V and a recalibration"
    folders = [os.path.join(directory, run) for run in runs]
    for folder, (run, plan) in zip(folders, runs.items()):
        write_run(folder, header, netlist, vvp, plan, titles[run])
    if "--deck-only" in sys.argv:
        for folder in folders:
            print(os.path.join(folder, "adc.sp"))
        return 0

    # a time-out ends the bench with SIGTERM, which must end its ngspice runs and the model's as well
    signal.signal(signal.SIGTERM, lambda signum, frame: sys.exit(1))
    model, log, model_folder = start_model(directory)
    try:
        results = spice.run_side_by_side(folders, "adc")
        model.wait()
    except spice.MeasureError as e:
        print(f"{name}: {e}", file=sys.stderr)
        return 1
    finally:
        if model.poll() is None:
            model.terminate()
            model.wait()
        log.close()
    values = []
    for folder, (text, _) in zip(folders, results):
        try:
            values.append(am.parse_values(text))
        except am.MeasureError as e:
            print(f"{name}: {e}; see {folder}/adc.log", file=sys.stderr)
            return 1
    if model.returncode != 0:
        print(f"{name}: the model's block simulations failed; see {model_folder}/model.log", file=sys.stderr)
        return 1
    try:
        converter = read_model(model_folder, int(os.environ.get("SIGNOFF_SEED") or 1))
        if sine:
            figs = sine_figures({run: (v, plan) for v, (run, plan) in zip(values, runs.items())}, vref, converter)
        elif centres:
            figs = centre_figures(values[0], runs["centres"], vref, converter)
        else:
            figs = figures(list(zip(values, runs.values())), vref)
            figs.update(model_figures(figs, converter))
    except am.MeasureError as e:
        print(f"{name}: {e}; see {', '.join(os.path.join(f, 'adc.log') for f in folders)}", file=sys.stderr)
        return 1

    if centres:
        for k in range(1, len(CENTRES) + 1):
            print(f"# centre {k}: vin {figs[f'centre{k}_vin_v']:.5f} V, code {figs[f'centre{k}_code']}, "
                  f"model {figs[f'centre{k}_model_code']}, difference {figs[f'centre{k}_diff_codes']:+d}")
    elif not sine:
        for k in range(1, len(INPUTS) + 1):
            print(f"# conversion {k}: vin {figs[f'conv{k}_vin_v']:.4f} V, code {figs[f'conv{k}_code']}, "
                  f"code error {figs[f'conv{k}_err_lsb']:+.3f} LSB")
    for key, v in figs.items():
        print(f"{key} = {v:.6g}")
    print(f"# ngspice took {', '.join(f'{wall:.0f} s' for _, wall in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
