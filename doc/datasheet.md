# nukrail_sar10 datasheet

## Description
nukrail_sar10 is a 10-bit, 250 kS/s successive-approximation ADC macro for IHP SG13G2, for automotive and
industrial sensor interfaces. It converts a single-ended input from 0 V to VREF = 2.5 V. The input is sampled rail to
rail through a buffer whose transconductance is held constant over the input common mode by an electronic zener
between the tails of its complementary input pairs. The buffer drives a bottom-plate-sampled, binary-weighted
cap_cmim array of 1024 units. A StrongARM comparator with a static preamplifier decides each bit, and its offset is
trimmed at every reset by a 5-bit trim DAC. A SystemVerilog sequencer on sg13g2_stdcell runs the calibration and the
conversions. Sixteen 4 MHz clock cycles make one conversion.

The analog blocks run from AVDD = 2.7 to 3.6 V on sg13_hv devices and the sequencer from DVDD = 1.08 to 1.32 V.
Accuracy holds from -40 to 125 C.

## Block diagram

```
            AVDD domain (sg13_hv)                                            DVDD domain (stdcell)
 vin ──[inmux]──┐        ┌────────────[tgsw]── bus ──┬─[dacdrv b9..b0, bd]── bot9..bot0, botd
 vmid ─┘ cal    └─inp[rrbuf]out─┐                    │   bit (lvlup), trkb        │
                  inn───────────┘                    │                      [cdac 1024 Cu]
 vref ──[vmid: rppd VREF/2]── vmid ──[vcm]── vcm ────┼── topsw(smp) ── top ───────┘
                                                     │                 │
 ibias ─[bias]── ib_buf, ib_vcm                      └──── vcm ──[sacomp + trimdac]── q ──[lvldn]── compb ─┐
                                                                     ^ ck, cal, trim[4:0] (lvlup)         │
 clk, rst_n ─────────────────────────────────────────────────────────────────────────────── [sar_seq] ─────┘
```

## Ports
| Port | Direction | Level | Function |
|---|---|---|---|
| vin | input | 0 to 2.5 V | Analog input. The macro's figures assume a source impedance of 1 kOhm or less. |
| vref | input | 2.5 V | Reference. The decoupling is inside the macro. |
| ibias | input | about 0.8 V | Bias current of 10 uA, sunk into a diode-connected sg13_hv nmos. |
| clk | input | DVDD | Clock, 4 MHz, 50 % duty cycle. |
| rst_n | input | DVDD | Reset, active low. Assertion is asynchronous and release is synchronised by two flip-flops. |
| code[9:0] | output | DVDD | Result of the last conversion, held until the next valid. |
| valid | output | DVDD | High for one clock cycle at the end of every conversion. |
| cal_done | output | DVDD | High from the end of calibration until the next reset. |
| avdd, avss | supply | 2.7 to 3.6 V | Analog supply. |
| dvdd, dvss | supply | 1.08 to 1.32 V | Sequencer supply. avss and dvss are joined outside the macro. |

## Timing
A conversion takes 16 cycles of clk. The cycles are counted from the rising edge at which the previous conversion's
valid rises.

| Cycles | Action |
|---|---|
| 15, 0 to 3 | Track. The top plates are held at vcm and the bottom plates follow the buffer. |
| 4, rising edge | The top plates are released. This is the sampling instant. |
| 4, falling edge | The bottom plates leave the buffer. The MSB goes to vref and the other bits to avss. |
| 5 to 14 | One bit a cycle. The trial is set at the rising edge, the comparator is clocked at the falling edge and its decision is taken at the next rising edge. |
| 15 | The code is loaded and valid is high. The bottom plates return to the buffer. |

Code error is defined as (code + 0.5) - vin / LSB with LSB = VREF / 1024 = 2.441 mV, so that it is zero at the
centre of a code's bin.

## Reset and calibration
rst_n must be held low for at least 10 us after avdd, dvdd, vref and ibias are in range, which covers the analog
start-up. While rst_n is low the sequencer holds every output at its reset value. The array tracks, cal is high so
that the buffer's input is on vmid = VREF/2, the trim code is 10000 and the comparator clock is low. code, valid and
cal_done are low.

After the release the sequencer tracks vmid for 40 cycles and samples it with the DAC at mid-code. It then searches
the 5-bit trim code with one comparator decision a cycle, from the MSB down. While cal is high every trim threshold
sits half a step below its value in conversion, so the plain binary search ends on the conversion threshold nearest
the offset and leaves at most half a step of either sign. cal_done rises 48 cycles after the release, and the first
conversion begins at once. A reset during a conversion ends it and starts a fresh calibration.

Calibration removes the offset of the buffer, the sampling switches and the comparator at mid-scale, and the
difference between vmid and the DAC's mid-code. It does not remove what each input pair's own offset adds at the ends
of the range, where only one pair conducts, and that offset comes on top of the half step that the search leaves.

## Electrical characteristics

Every figure in this section is from the CI run of commit 763b676 (`.ci/run` on a clean clone, `signoff run` on
signoff/sar10.toml and signoff/rrbuf.toml). Corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, wcs passives)
and fast (ff, 3.6 V, 125 C, bcs passives), with DVDD 1.2, 1.08 and 1.32 V and VREF 2.5 V. Figures marked
transistors come from ngspice with rrbuf's extracted core (capacitance only) and every other analog block from its
schematic, the sequencer in Icarus through d_cosim where the bench converts. Figures marked model come from the
error model fed by block simulations at the same corner, with rrbuf's extracted core. Where a row has mismatch
samples, the range over its samples is given. A crossing row takes its column's process and passives at 2.7 and
3.6 V crossed with -40 and 125 C.

### Converter

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Resolution | | 10 bits | | | |
| Sample rate | | 250 kS/s | | | |
| Code error at 0.1 V after calibration (LSB) | +-3 | +0.52 | +0.54 | +1.17 | transistors |
| Code error at 1.25 V after calibration (LSB) | +-3 | +0.50 | +0.50 | -0.50 | transistors |
| Code error at 2.4 V after calibration (LSB) | +-3 | +0.44 | +0.46 | +1.25 | transistors |
| Largest code error of the run (LSB) | 3 | 0.52 | 0.54 | 1.25 | transistors |
| Calibration, cycles from reset release to cal_done | 64 | 48 | 48 | 48 | transistors |
| Trim code after a one-cycle reset less the first (codes) | +-1 | 0 | 0 | 0 | transistors |
| AVDD current while converting (mA) | 1.0 at tt | 0.389 | | | transistors |
| AVDD current in reset (uA) | 200..740 | 382 | 329 | 408 | transistors |
| Start-up settling after the supply ramp (us) | 10 | 4.77 | 5.88 | 3.83 | transistors |
| Model code against the transistors' at the same input (codes) | 1 | 0 | 0 | 1 | model and transistors |
| SNDR at -1 dBFS, 124.45 kHz, 10 samples (dB) | 56 | 59.72..60.34 | 59.67..60.44 | 59.67..60.23 | model |
| SNDR without mismatch (dB) | 56 at tt | 60.44 | | | model |
| SFDR, 10 samples (dB) | | 69.6..81.1 | 69.5..77.0 | 69.1..81.4 | model |
| ENOB, 10 samples (bits) | | 9.63..9.73 | 9.62..9.75 | 9.62..9.71 | model |
| INL, largest over codes, 10 samples (LSB) | | 0.09..0.33 | 0.08..0.36 | 0.09..0.34 | model |
| DNL, largest over codes, 10 samples (LSB) | | 0.06..0.25 | 0.06..0.25 | 0.06..0.27 | model |
| Code error at 0.1 V, 10 samples (LSB) | +-3 | -0.46..+0.54 | -0.46..+0.54 | -0.46..+0.54 | model |
| Code error at 2.4 V, 10 samples (LSB) | +-3 | -0.54..+0.46 | -0.54..+0.46 | -0.54..+0.46 | model |

The SNDR stretch row of 59 dB is met by every sample at every corner, the least being 59.67 dB at fast. At fast
the code errors of +1.17 and +1.25 LSB and the one code between the model and the transistors at 0.1 and 2.4 V are
the same codes as in the CI run of 52bcd3d, where the pin read 1.5 to 1.9 mV below the source at the sampling
instants of the first conversions after calibration.

### Offset trim

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Trim coverage, sigma of offset before trim over the smaller trim excursion | 0.25 | 0.154 | 0.149 | 0.179 | transistors, 20 samples |
| Largest trim step (mV) | 2.44 | 1.44..1.49 | 1.46..1.51 | 1.38..1.42 | transistors, 20 samples |
| Offset before trim, sigma (mV) | | 3.46 | 3.38 | 3.84 | transistors, 20 samples |
| Offset before trim without mismatch (mV) | +-3 | 1.57 | 0.65 | 2.26 | transistors |
| Offset at 0.1 V less the offset at mid-scale, sigma (mV) | 1.2 | 0.49 | 0.45 | 0.51 | transistors, 20 samples |
| Offset at 2.4 V less the offset at mid-scale, sigma (mV) | 1.2 | 0.04 | 0.52 | 0.03 | transistors, 20 samples |
| Comparator noise, input-referred (uV rms, estimate from .noise) | | 227 | 197 | 260 | block simulation |
| Tracking time constant over 0.15..2.35 V (ns) | | 19.8..20.6 | 22.5..23.7 | 19.3..20.1 | block simulation |

### Buffer

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| UGF spread over CM 0.1 V to VDD-0.1 V (%) | 20 | 9.4 | 11.2 | 15.3 | extracted core, double injection |
| UGF spread, stretch (%) | 10 | 9.4 | 11.2 | 15.3 | extracted core, double injection, missed at slow and fast |
| UGF spread at 2.7 and 3.6 V with -40 and 125 C, worst of the four (%) | 20 | 12.4 | 15.4 | 15.3 | extracted core, double injection |
| Phase margin, least over CM (deg) | 55 | 72.5 | 77.2 | 63.9 | extracted core, double injection |
| Phase margin at 2.7 and 3.6 V with -40 and 125 C, least of the four (deg) | 55 | 66.8 | 71.4 | 61.1 | extracted core, double injection |
| DC loop gain, least over CM 0.1..2.4 V (dB) | 80 | 89.2 | 94.8 | 82.5 | extracted core, double injection |
| Small-step overshoot (%) | 20 | 1.35 | 0.75 | 7.05 | extracted core |
| Zener regulator overshoot after a 10 % bias step (%) | 20 | 0 | 0 | 0 | extracted core |

### Sequencer

| Figure | Limit | Value | Source |
|---|---|---|---|
| Failed checks of the self-checking testbench | 0 | 0 | RTL in Icarus |
| Outputs unknown after reset, checked from 2 ns on | 0 | 0 | RTL in Icarus |
| Setup slack, worst of slow and fast with a 5 % derate (ns) | 0 | 13.56 | routed layout, OpenSTA |
| Hold slack, worst of slow and fast with a 5 % derate (ns) | 0 | 0.127 | routed layout, OpenSTA |
| Detailed router violations | 0 | 0 | routed layout |

## Linearity and spectrum
INL, DNL and the spectrum are the error model's, since a full code sweep or a 4096-sample record on transistors is
far beyond what a run can take. The model converts from each block's simulated parameters at the same corner, with
rrbuf's extracted core in every block simulation that passes through the buffer.

![INL and DNL, model](img/model_inl_dnl.png)

![Spectrum of a -1 dBFS sine at 124.45 kHz, model](img/model_spectrum.png)

A -1 dBFS sine near Nyquist converted on transistors at its peaks and at its steepest points gives the same code as
the model at all eight samples (`make sine` at tt, doc/sine.md).

The model's terms are the follower's DC error against level, the tracking time constant against level with the real
track load, the sampled error after an input change, each bit's capacitance, the trim search's residual, vmid's error
against mid-code, kT/C noise on the array and the comparator's noise. The comparator's noise is an estimate from a
.noise run of its preamplifier, since ngspice has no periodic noise analysis, and the StrongARM latch's own noise is
not in it. The buffer's and vmid's noise are not in the model. The model takes the sample at the instant topsw opens,
3.3 to 3.6 ns after the clock edge at tt, which delays the whole record alike.

## Error model
model/sar10.py is the converter as its equations. A conversion compares the sampled input with the DAC's level plus
the offset that calibration leaves, one decision a bit from the MSB, with the comparator's noise on each decision.
The DAC's levels come from each bit's capacitance. The sampled input is the pin's input plus the follower's DC
error at that level, less the tracking time constant at that level times the input's slope, plus the sampled error
after a step from the sample before, plus kT/C noise. Calibration makes vmid's sample sit on the mid-code threshold,
less the trim search's residual. From these the model gives the calibrated code error at 0.1, 1.25 and 2.4 V, INL
and DNL over every code, and SNDR, SFDR and ENOB of a coherently sampled -1 dBFS sine at fs x 2039/4096.

The model bench (bench/model.py, bench/modelsim.py) takes every parameter from block simulations at its own corner
and mismatch sample. The follower's DC transfer over 0.05 V to VDD-0.1 V, vmid, the array's bit capacitances, the
trim thresholds, the front end's offset at mid-code and the comparator's threshold at trim 10000 are simulated
directly. The tracking time constant at 25 levels comes from a ramp up and down at the sine's steepest slope through
inmux, the buffer and the whole track load, and the sampled error after an input change from steps of 2.3 V each
way. The comparator's input-referred noise is an estimate from a .noise run of its preamplifier, since ngspice has
no periodic noise analysis. The adc bench runs the same block simulations beside its conversions and prints the
model's code for each conversion and the largest difference from the transistors' code (model_diff_lsb).

## Buffer
The buffer is a unity-gain follower, driven in buf_ac as in the macro through inmux from a 1 kOhm source with the
real track load on its output. Its loop gain is taken at the break between out and inn by double injection. One AC
analysis injects a voltage in series at the break and a second a current into out, and the two return ratios give
the loop gain whatever the impedances on either side. The input common mode runs from 0.1 V to VDD-0.1 V at points
0.1 V apart, and in 10 mV steps through the input pairs' hand-overs and beside the least phase margin. Beside the
three corners, signoff/rrbuf.toml runs it at 2.7 and 3.6 V crossed with -40 and 125 C at each process, the passives
going with their process. The plot shows the UGF's deviation from its mid-range value and the phase margin at
each of these runs, from the CI run named above.

![Buffer UGF and phase margin against input common mode at the corners and their crossings, extracted core](img/buf_ugf_pm.png)

## Buffer layout
The buffer core is drawn by `layout/rrbuf.py`, a klayout.db script on the kit's PCells that reads every device's size
and nets from analog/rrbuf.spice and writes build/rrbuf.gds (`make layout`). The devices stand in five rows, nmos
below and pmos above. The zener's series resistors and the reference's source resistor lie in a row between the two,
and the Miller capacitors and nulling resistors stand in a row at the top. Each group of devices sits in its own
guard ring: P+ substrate ties around the nmos, N+ well ties around the pmos, with the input pmos pair and the zener's
pmos in a well at ps and each cascode in a well at its own source. The input pairs, the summing sources and the
mirrors are split into units of two or four fingers, interleaved in ABBA order (ABBAABBAAB for the five units a side
of the input nmos pair) with a dummy at each end, and the zener device, its current sense and the two halves of the
N-pair replica are interleaved finger by finger. Inside a device the gate, source and drain are joined on Metal1 and
Metal2. A Metal3 stub takes each terminal down to a Metal4 track under its row, and Metal5 spines join a net's tracks
in different rows. Signal tracks alternate with supply and bias tracks and no two signal spines are neighbours, since
coupling between the fold nodes cost 13 degrees of phase margin in a first drawing. Every port is labelled on Metal5
in the top cell.

| Figure | Value | Run |
|---|---|---|
| Area | 31298 um2 (157.5 x 198.7 um) | `signoff run signoff/rrbuf.toml` in the CI run named above |
| DRC errors (the kit's KLayout deck) | 0 | same |
| LVS | match, 50 devices and 6 ports | same |
| UGF spread over CM, extracted (row 20 %) | 9.4 / 11.2 / 15.3 % at tt / slow / fast, at most 15.4 % at the crossings | same |
| Largest distance from N+ to a substrate tie (LU.b, 20 um) | 7.35 um | `make rulecheck` in the same run |

The kit's LU.b check flags only an N+ area that lies wholly beyond 20 um of a tie, so `make rulecheck` measures
every point of N+ as well, together with the space beside wide lines. A planted slip in the script, the input
pmos pair drawn in an avdd well, is caught by lvs.

![Buffer core layout, written by make layout-png](img/rrbuf.png)

## Sequencer implementation
rtl/sar_seq.sv is checked in Icarus by two testbenches, which the seq_tb bench compiles and runs. tb/seq_tb.sv
puts the sequencer around a behavioural analog half (tb/seq_analog.sv: the DAC's arithmetic and a comparator whose
offset the trim code moves by 1.4 mV a step) and checks the codes at both ends, at bin centres and on either side of
code edges, the trim code found for 18 offsets of either sign within and beyond the trim range, valid on every
conversion, cal_done within 64 cycles, the reset state, and a reset in the middle of a conversion followed by a fresh
calibration. It prints `failures`. tb/seq_reset_tb.sv holds rst_n low from time zero and checks every output for X
or Z from 2 ns on, before the first clock edge, through calibration, conversions and a second reset. It prints
`unknown_outputs`. Every output takes its reset value from rst_n through one gate, so reset reaches the outputs
without a clock edge.

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow scripts (platform ihp-sg13g2,
sg13g2_stdcell) on two threads. Yosys reads the SystemVerilog through its slang front end, and the flow repairs
timing at the Liberty's slow and fast corners together. flow/constraint.sdc gives a 4 MHz clock and a 5 % derate on
every delay, early and late. Every control must settle within 15 ns of its clock edge, which leaves the rest of the
25 ns budget to its level shifter. The routed layout is then timed at each corner alone with its own Liberty and the
extracted parasitics, into build/flow/timing. The seq_flow bench runs the same script and prints the worst setup
and hold slack of the two corners and the detailed router's violation count.

## Area

The buffer core is drawn and its area is measured. The rest of the macro is not drawn, and its area is an estimate
from the schematic netlists' device sizes, labelled as such in the table.

| Part | Area (um2) | Basis |
|---|---|---|
| rrbuf core | 31298 | drawn, 157.5 x 198.7 um (signoff run signoff/rrbuf.toml in the CI run named above) |
| cdac, 1025 units of 2 x 2 um | 22500 | estimate: a 32 x 32 array about 150 um square with its top-plate mesh |
| vref, vmid and vcm decoupling | 36600 | estimate: the cap_cmim areas, 2 x 81.6^2, 3 x 81.6^2 and 57.7^2 um2 |
| vmid divider | 7200 | estimate: 32 rppd segments of 3 x 37.5 um, twice their area for spacing |
| other analog blocks | 10000 | estimate: ten times their gate area, about the ratio of rrbuf's drawn core to its gate area (9.2) |
| sar_seq | 26160 | die area of the routed sequencer (seq_flow) |
| macro | about 133000 | estimate |

The decoupling capacitors lie between Metal5 and TopMetal1 and could stand over other blocks in a drawn macro,
which would save up to a third of the estimate.

## Verification
The electrical characteristics come from `signoff run` on the project's two configurations in the CI run named
above. signoff/sar10.toml holds the specification's rows and the project's own, signoff/rrbuf.toml the drawn core's
DRC, LVS and extraction. Rows at slow and fast corners, and the mismatch rows, are run at every corner listed in the
tables above. The sine against the model comes from `make sine` at tt (doc/sine.md), and the areas from the drawn
core, the routed sequencer and the estimates named in the area table.

Five planted faults are run by the sign-off, and each must fail its row.

| Fault | Caught by |
|---|---|
| The sequencer loads the code before its last decision | seq_failures (sequencer testbench) |
| Bits 2 and 1 of the array take each other's unit trees | sndr_model_typical (model) |
| rrbuf's Miller capacitor for the output nmos wired to avss | buf_step_overshoot |
| The vcm follower's bias mirror with its gate on avss | startup_vcm |
| The input pmos pair of the drawn core in an avdd well | LVS of signoff/rrbuf.toml |

What is not met stands in signoff/pending with its best figure.
