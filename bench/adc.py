#!/usr/bin/env python3
"""adc bench: the whole converter on transistors with the sequencer acting, at one corner.

signoff runs it once for each corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER (models, corner,
.params vdd, dvdd, vref) and SIGNOFF_NETLIST (the analog leaves) set. It writes one ngspice deck in SIGNOFF_DIR:
analog/sar_analog.spice on transistors; rtl/sar_seq.sv compiled by Icarus and run in ngspice's d_cosim, its
bridges set from {dvdd}; every sequencer output through the kit's sg13g2_buf_2 (transistors, on dvdd) into the
analog inputs; the comparator's result through the kit's sg13g2_inv_1 into the sequencer. vin is driven through
1 kOhm with 20 ns edges, vref through 1 Ohm.

Run: supplies, vref and ibias ramp from zero over 2 us (ngspice finds no DC operating point for the macro, so the
ramp stands in for it), reset held 4 cycles after, calibration, conversions of 0.1, 1.25, 2.4, 0.6, 1.9 V; then
one conversion at 2.4 V cut by a one-cycle reset, a second calibration with the input at 2.4 V, and conversions
of 2.4 and 0.1 V. Prints each conversion's input, code and code error, and the lock's figures.
With --deck-only it writes the deck and stops (for inspection).
"""
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adcmeas as am  # noqa: E402
import spiceinit  # noqa: E402

T = 250e-9                      # clk period (4 MHz)
N_RAMP = 8                      # supplies, vref and ibias ramp from 0 over the first 8 cycles (2 us)
T_RAMP = N_RAMP * T
T_RST = T_RAMP + 4 * T + 60e-9  # rst_n rises 60 ns after the 4th rising edge past the ramp: reset held 4 cycles
CONV = 16 * T
SYNC = 2                        # release synchroniser (cycles)
CAL_CYCLES = 46                 # sequencer: CAL_TRACK (40) + sample + settle + 5 decisions
FIRST_INPUTS = [0.1, 1.25, 2.4, 0.6, 1.9]
AFTER_RESET = [2.4, 0.1]
NAMES = {0.1: "0v1", 1.25: "1v25", 2.4: "2v4"}


def edge(k):
    """Time of the k-th rising clk edge (edge 0 at t = 0)."""
    return k * T


def schedule():
    """Input steps and the reset pulse, from the sequencer's fixed timing.

    Returns (pwl points of vin, pwl points of rst_n, list of inputs in conversion order, t_end)."""
    k_rel = N_RAMP + 5                          # first rising edge after rst_n rises
    k_cal = k_rel + SYNC - 1 + CAL_CYCLES       # edge at which cal_done rises and conversion cycle 15 starts
    # conversion j (0-based) of the first run starts at edge k_cal + 16 j; its valid rises at k_cal + 16 (j + 1)
    inputs = list(FIRST_INPUTS)
    vin_steps = [(0.0, FIRST_INPUTS[0])]
    for j in range(1, len(FIRST_INPUTS)):
        # the next input is applied in the middle of the previous conversion's bit cycles (cycle 9)
        vin_steps.append((edge(k_cal + 16 * (j - 1) + 10) + 10e-9, FIRST_INPUTS[j]))
    # the reset test: the input goes to 2.4 V during conversion 5, conversion 6 is cut by a one-cycle reset at
    # its cycle 8
    k6 = k_cal + 16 * len(FIRST_INPUTS)
    vin_steps.append((edge(k6 - 16 + 10) + 10e-9, AFTER_RESET[0]))
    t_rst_lo = edge(k6 + 9) + 10e-9
    t_rst_hi = t_rst_lo + T
    k_rel2 = k6 + 11                            # first rising edge after the short reset ends
    k_cal2 = k_rel2 + SYNC - 1 + CAL_CYCLES
    for j in range(1, len(AFTER_RESET)):
        vin_steps.append((edge(k_cal2 + 16 * (j - 1) + 10) + 10e-9, AFTER_RESET[j]))
    inputs += AFTER_RESET
    t_end = edge(k_cal2 + 16 * len(AFTER_RESET)) + 2 * T
    rst = [(0.0, 0), (T_RST, 0), (T_RST + 1e-9, 1), (t_rst_lo, 1), (t_rst_lo + 1e-9, 0), (t_rst_hi, 0),
           (t_rst_hi + 1e-9, 1)]
    return vin_steps, rst, inputs, t_end, (T_RST, t_rst_hi)


def pwl(points, scale, tr):
    """PWL text for steps at the given times, each with rise time tr."""
    out = []
    last = None
    for t, v in points:
        if last is None:
            out.append(f"0 {v * scale}")
        else:
            out.append(f"{t:.12g} {last * scale} {t + tr:.12g} {v * scale}")
        last = v
    return " ".join(out)


def deck(header, netlist, root, vvp, t_end):
    vin_steps, rst, inputs, _, _ = schedule()
    rst_pwl = " ".join(f"{t:.12g} {{{v}*dvdd}}" for t, v in rst)
    n_conv = len(inputs)
    meas = []
    for k in range(1, n_conv + 1):
        meas.append(f"meas tran tv{k} when v(mvalid)=0.5 rise={k}")
        meas.append(f"let ts{k} = tv{k} + 125e-9")
        for b in range(9, -1, -1):
            meas.append(f"meas tran c{k}b{b} find v(mc{b}) at=$&ts{k}")
        meas.append(f"let tq{k} = tv{k} - {11 * T:.6g} + 1e-9")      # cycle 4: the sampling instant
        meas.append(f"meas tran vi{k} find v(vin) at=$&tq{k}")
    for n in (1, 2):
        meas.append(f"meas tran tcal{n} when v(mcald)=0.5 rise={n}")
        meas.append(f"let tt{n} = tcal{n} + 10e-9")
        for b in range(4, -1, -1):
            meas.append(f"meas tran tr{n}b{b} find v(mt{b}) at=$&tt{n}")
    meas.append("meas tran qdd integ i(vavdd) from=$&tv1 to=$&tv5")
    meas.append("meas tran vrefm find v(vref) at=$&tv1")
    prints = ["tv%d ts%d vi%d " % (k, k, k) + " ".join(f"c{k}b{b}" for b in range(10)) for k in range(1, n_conv + 1)]
    prints += ["tcal1 tcal2 qdd vrefm", " ".join(f"tr1b{b} tr2b{b}" for b in range(5))]
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    ctl = ["cal", "trk", "smp", "ck", "t4", "t3", "t2", "t1", "t0"] + [f"b{b}" for b in range(9, -1, -1)]
    bufs = "\n".join(f"Xbf_{c} d_{c} a_{c} dvdd 0 sg13g2_buf_2" for c in ctl)   # kit order: X A VDD VSS
    return f"""adc bench: nukrail_sar10 on transistors with sar_seq in d_cosim
.include {header}
.include {netlist}
.include {os.path.join(root, 'analog/sar_analog.spice')}
.include {stdcell}
* vntol and chgtol tighter than the defaults: with the defaults the fast corner stopped with 'timestep too small'
* at a control edge (13.5 us, d_b9); rshunt as in the configuration (design-notes)
.option method=gear reltol=1e-4 rshunt=1e12 vntol=1e-5 chgtol=1e-15

* supplies, vref and ibias from the bench ramp up together over {T_RAMP * 1e6:.3g} us from 0: ngspice finds no DC operating point for
* the macro (Newton, gmin and source stepping fail; the transient operating point fails with d_cosim in the deck),
* so the run starts from zero and the ramp stands in for it
* each supply through 1 Ohm with 100 pF at the macro's pins (the supply's source impedance and its decoupling): with
* ideal sources the fast corner stopped with 'timestep too small' at control edges (doc/design-notes.md, 26)
Vavdd avdds 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})
Ravdd avdds avdd 1
Cavdd avdd 0 100p
Vdvdd dvdds 0 pwl(0 0 {T_RAMP:.6g} {{dvdd}})
Rdvdd dvdds dvdd 1
Cdvdd dvdd 0 100p
Vrefs vrefs 0 pwl(0 0 {T_RAMP:.6g} {{vref}})
Rref vrefs vref 1
Vib ibs 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})
Iib ibs ibias pwl(0 0 {T_RAMP:.6g} 10u)
* input: steps with 20 ns edges through 1 kOhm
Vins vins 0 pwl({pwl(vin_steps, 1.0, 20e-9)})
Rin vins vin 1k
* clock (4 MHz, 50%, 1 ns edges) and reset at DVDD level
Vclk clk 0 pulse(0 {{dvdd}} 0 1n 1n 124n 250n)
Vrst rst_n 0 pwl({rst_pwl})

* the sequencer in Icarus, bridges from {{dvdd}} with the delays meant
.model seq d_cosim simulation="ivlng" sim_args=["{vvp}"]
* one threshold at dvdd/2: with a band between in_low and in_high the bridge passes X on every edge, and Icarus
* takes 0->X and X->1 as two rising edges (the sequencer ran at twice the clock)
.model a2d adc_bridge in_low={{0.5*dvdd}} in_high={{0.5*dvdd}} rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high={{dvdd}} out_undef={{0.5*dvdd}} t_rise=100p t_fall=100p
.model d2m dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
aad [clk rst_n compq] [dclk drst dcomp] a2d
aseq [dclk drst dcomp] [dcal dtrk dsmp dck dt4 dt3 dt2 dt1 dt0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dcald] seq
ada [{' '.join('d' + c for c in ctl)}] [{' '.join('a_' + c for c in ctl)}] d2a
* the sequencer's outputs leave through kit buffers (transistors on dvdd)
{bufs}
* the macro
Xana vin vref ibias d_cal d_trk d_smp d_ck d_t4 d_t3 d_t2 d_t1 d_t0 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2
+ d_b1 d_b0 compb dvdd avdd 0 sar_analog
* the result back through a kit inverter
Xinv compq compb dvdd 0 sg13g2_inv_1
* measurement only: the macro's digital outputs as 0/1 V waveforms
amo [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dcald dt4 dt3 dt2 dt1 dt0] [mc9 mc8 mc7 mc6 mc5 mc4 mc3
+ mc2 mc1 mc0 mvalid mcald mt4 mt3 mt2 mt1 mt0] d2m

.control
set num_threads=1
save v(vin) v(vref) i(vavdd) v(mvalid) v(mcald) v(mc9) v(mc8) v(mc7) v(mc6) v(mc5) v(mc4) v(mc3) v(mc2)
+ v(mc1) v(mc0) v(mt4) v(mt3) v(mt2) v(mt1) v(mt0) v(rst_n)
tran 1n {t_end:.9g} 0 5n uic
{chr(10).join(meas)}
{chr(10).join('print ' + p for p in prints)}
.endc
.end
"""


def figures(vals, inputs, vref, t_rel):
    """The bench's figures from the printed values; raises MeasureError on anything missing."""
    out = {}
    errors = []
    for k, vin in enumerate(inputs, start=1):
        code = am.code_from_bits([am.need(vals, f"c{k}b{b}") for b in range(9, -1, -1)], 1.0)
        vpin = am.need(vals, f"vi{k}")
        err = am.code_error_lsb(code, vpin, vref)
        errors.append(err)
        out[f"conv{k}_vin_v"] = vpin
        out[f"conv{k}_code"] = code
        out[f"conv{k}_err_lsb"] = err
    for v in (0.1, 1.25, 2.4):
        out[f"code_err_{NAMES[v]}_lsb"] = out[f"conv{inputs.index(v) + 1}_err_lsb"]
    out["err_max_lsb"] = abs(am.worst_abs(errors))
    cyc = []
    for n, t0 in ((1, t_rel[0]), (2, t_rel[1])):
        cyc.append(am.cycles_between(t0, am.need(vals, f"tcal{n}"), T))
        trim = am.code_from_bits([0] * 5 + [am.need(vals, f"tr{n}b{b}") for b in range(4, -1, -1)], 1.0)
        out[f"trim_cal{n}"] = trim
    # the second calibration follows a one-cycle reset during a 2.4 V conversion: a vmid disturbed by the inmux's
    # switching would be trimmed in as a different code
    out["trim_shift_codes"] = out["trim_cal2"] - out["trim_cal1"]
    out["cal_cycles"] = max(cyc)
    out["cal_cycles_after_short_reset"] = cyc[1]
    out["iavdd_ma"] = abs(am.mean_current_ma(am.need(vals, "qdd"), am.need(vals, "tv1"), am.need(vals, "tv5")))
    return out


def main():
    root = os.getcwd()
    deck_only = "--deck-only" in sys.argv
    d = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (d and header and netlist):
        print("adc: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    if not vref > 0:
        print("adc: SIGNOFF_VREF missing", file=sys.stderr)
        return 2
    vvp = os.path.join(d, "sar_seq.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(root, "rtl/sar_seq.sv")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stdout + r.stderr, file=sys.stderr)
        return 1
    _, _, inputs, t_end, t_rel = schedule()
    path = os.path.join(d, "adc.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist, root, vvp, t_end))
    spiceinit.write(os.path.join(d, ".spiceinit"))
    if deck_only:
        print(path)
        return 0
    t0 = time.time()
    log = os.path.join(d, "adc.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=f, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    text = open(log).read()
    if r.returncode != 0 or "simulation interrupted" in text.lower() or "timestep too small" in text.lower():
        print(f"adc: ngspice failed (exit {r.returncode}); see {log}", file=sys.stderr)
        return 1
    try:
        vals = am.parse_values(text)
        figs = figures(vals, inputs, vref, t_rel)
    except am.MeasureError as e:
        print(f"adc: {e}; see {log}", file=sys.stderr)
        return 1
    for k, vin in enumerate(inputs, start=1):
        print(f"# conversion {k}: vin {figs[f'conv{k}_vin_v']:.4f} V, code {figs[f'conv{k}_code']}, "
              f"code error {figs[f'conv{k}_err_lsb']:+.3f} LSB")
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    print(f"sim_wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
