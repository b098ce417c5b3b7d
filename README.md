# nukrail_sar10

A 10-bit, 250 kS/s successive-approximation ADC macro for IHP SG13G2, for automotive and industrial sensor
interfaces. It samples 0 V to VREF = 2.5 V rail to rail through a buffer whose transconductance an electronic zener
holds constant over the input common mode, converts on a bottom-plate-sampled cap_cmim array, and trims its
comparator's offset at every reset. AVDD 2.7 to 3.6 V (sg13_hv devices only), DVDD 1.08 to 1.32 V (sg13g2_stdcell
sequencer), -40 to 125 C. Sixteen 4 MHz clock cycles make one conversion.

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
        controls to AVDD: cal, trk, smp, ck, trim[4:0], bits[9:0]     code[9:0], valid, cal_done
```

## Results (rrbuf extracted, other blocks schematic)

Every figure below is from the CI run of commit 81d3e05: `.ci/run` on a clean clone with an empty HOME, 8 cores,
58.3 minutes and 338 core-minutes, trim with 20 and the model with 10 fixed-seed mismatch samples at each corner.
The buffer's core is simulated from its extracted layout (capacitance only) and every other block from its
schematic on sg13_hv transistors with estimated wire loads, the sequencer in Icarus through ngspice's d_cosim. So
every figure that passes through the buffer, which is all of them but the start-up bias currents, is the extracted
core's. Model figures come from the error model fed by block simulations at the same corner and sample. The
verdicts were SIGNOFF PASS for signoff/sar10.toml and for signoff/rrbuf.toml. Limits are the specification's, or the
project's where a row says so. doc/datasheet.md gives every figure with its source.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| Code error at 0.1 V (LSB) | +-3 | +0.52 | +0.54 | +0.23 | met |
| Code error at 1.25 V (LSB) | +-3 | +0.50 | +0.50 | -0.50 | met |
| Code error at 2.4 V (LSB) | +-3 | +0.44 | +0.46 | +1.27 | met |
| Largest code error over the run (LSB) | 3 | 0.52 | 0.54 | 1.27 | met |
| Model's code less the transistors' at the same input (codes) | 1 | 0 | 0 | 1 | met |
| Calibration, cycles from reset release | 64 | 48 | 48 | 48 | met |
| AVDD current while converting (mA, row at tt) | 1.0 | 0.411 | | | met |
| Trim code after a short reset less the first (codes, project row) | +-1 | 0 | 0 | 0 | met |
| Buffer UGF spread over CM 0.1..VDD-0.1 V (%) | 20 | 13.1 | 14.6 | 15.6 | met |
| Buffer phase margin, least over CM (deg) | 55 | 68.3 | 72.7 | 61.4 | met |
| Buffer DC loop gain, least over CM 0.1..2.4 V (dB, project row) | 80 | 86.2 | 91.9 | 81.1 | met |
| Buffer UGF at mid-range / least over CM (MHz, plan 15) | | 23.5 / 20.4 | 25.2 / 21.5 | 19.8 / 17.3 | printed |
| Buffer's closed-loop tau = 1/(2 pi UGF) over CM (ns) | | 6.01..7.80 | 5.55..7.41 | 6.95..9.22 | printed |
| Output quiescent current over CM (uA, designed 80) | | 120..221 | 85..164 | 133..229 | printed, pending |
| Small-step overshoot (%) | 20 | 12.6 | 10.3 | 15.3 | met |
| Zener regulator, overshoot after a 10 % bias step (%, project row) | 20 | 0 | 0 | 0 | met |
| Start-up settling after the ramp (us) | 10 | 4.78 | 5.88 | 3.84 | met |
| Start-up vcm less vmid (mV, project row) | -200..50 | -104 | -84 | -154 | met |
| Start-up AVDD current in reset (uA, project row) | 200..740 | 404 | 349 | 431 | met |
| Offset before trim without mismatch (mV, project row) | +-3 | 1.52 | 0.65 | 2.28 | met |
| SNDR without mismatch, model (dB, project row at tt) | 56 | 60.35 | | | met |
| Sequencer testbench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | | | met |
| Sequencer setup / hold slack, worst of slow and fast, 5 % derate (ns) | 0 / 0 | 13.56 / 0.127 | | | met |
| Sequencer router violations | 0 | 0 | | | met |

Mismatch rows, least and greatest over the three corners:

| Row | Samples | Limit | Least | Greatest | State |
|---|---|---|---|---|---|
| Trim coverage, sigma of offset / range | 20 | 0.25 | 0.109 | 0.158 | met |
| Largest trim step (mV) | 20 | 2.44 | 1.379 | 1.512 | met |
| Offset before trim, sigma (mV) | 20 | printed | 2.47 | 3.39 | printed |
| Offset left at 0.1 V after calibration, sigma (mV, project row) | 20 | 1.2 | 0.68 | 0.73 | met |
| Offset left at 2.4 V after calibration, sigma (mV, project row) | 20 | 1.2 | 0.10 | 0.82 | met |
| SNDR at -1 dBFS near Nyquist, model (dB) | 10 | 56 | 58.87 | 60.30 | met |
| SNDR, stretch (dB) | 10 | 59 | 58.87 | 60.30 | one sample at fast below |
| Model's code error at 0.1 V (LSB, project row) | 10 | +-3 | -0.46 | +0.54 | met |
| Model's code error at 2.4 V (LSB, project row) | 10 | +-3 | -0.54 | +0.46 | met |

Four planted faults are caught in the same run. A sequencer slip that loads the code before its last decision
fails seq_failures (29 failed checks). Bits 2 and 1 of the array taking each other's unit trees drop the model's
SNDR to 51.0 dB. rrbuf's Miller capacitor for the output nmos wired to avss, drawn into the core by the fault's
`make layout`, raises buf_step's overshoot to 36.5 to 47.6 %. The vcm follower's bias mirror with its gate on avss
fails startup_vcm. In signoff/rrbuf.toml the input pmos pair drawn in an avdd well fails lvs.

What is open, with reasons and best figures, is listed in signoff/pending: the CI time, three benches' times
against the plan, two crossings outside the specification's corners, the output quiescent current and one 'tool:'
row. The design's failures and their fixes are in doc/design-notes.md, the review table in doc/design_review.rst,
the crossings in doc/crossings.md, the sine against the model in doc/sine.md and the bench times in
doc/bench-times.md.

## Blocks
| Block | File | Circuit |
|---|---|---|
| rrbuf | analog/rrbuf.spice | complementary N and P pairs with an electronic zener between their tails (two diode-connected devices whose current a 3-transistor regulator holds constant), folded-cascode summing, Monticelli class-AB output, Miller compensation; a unity-gain follower |
| inmux | analog/inmux.spice | two transmission gates, vin or vmid to the buffer, break-before-make |
| tgsw | analog/tgsw.spice | transmission-gate sampling switch, buffer to bus |
| dacdrv | analog/dacdrv.spice | one bit: bus switch, vref pmos, avss nmos, break-before-make, sized by its unit count; trk comes from one level shifter in sar_analog that serves all eleven |
| cdac | analog/cdac.spice | 1024 unit cap_cmim (2 x 2 um), each its own instance, 512..1 and a dummy |
| topsw | analog/topsw.spice | top plates to vcm, nmos with a half-size dummy; opens first |
| sacomp | analog/sacomp.spice | static preamplifier with a trim pair, pmos StrongARM, NAND SR latch |
| trimdac | analog/trimdac.spice | 5-bit trim: rppd string from vcm, tap multiplexers to the trim pair, half a step lower while cal is high |
| lvlup, lvldn | analog/lvlup.spice, analog/lvldn.spice | level shifters; an lvlup in every block that takes a control |
| bias, vmid, vcm | analog/bias.spice, analog/vmid.spice, analog/vcm.spice | mirrors from ibias; rppd divider to VREF/2; class-AB follower copy of vmid |
| sar_seq | rtl/sar_seq.sv | sequencer: reset calibration (binary trim search with the input on vmid), then 16-cycle conversions |

`analog/sar_analog.spice` joins the leaves; `tb/trackload.spice` is the buffer's real load in track. Port lists and
sign conventions are in doc/ports.md. Each block's sizes carry their reasons beside the devices.

## Commands
A fresh machine needs the kit, ngspice, Icarus, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, and signoff.

- The main job, the whole converter with its sequencer on transistors at the typical corner, prints each input,
  its code and its code error (`conv*_vin_v`, `conv*_code`, `conv*_err_lsb`), the model's code error for the same
  conversion (`model_conv*_err_lsb`) and the adc figures. It takes about 16 minutes, and its exit status is zero
  when every row it reads is met.

      make adc

- The sequencer's testbenches in Icarus, and its flow into build/flow (about a minute on two threads).

      make seq
      make flow

- The error model at one corner, with its INL, DNL and spectrum plots and the buffer's UGF and phase margin
  against CM from the last `make test`'s buf_ac runs, written to doc/img/ (matplotlib is installed where it is
  missing), and the sine on transistors against the model (about 30 minutes).

      make model CORNER=tt
      make plots CORNER=tt
      make sine CORNER=tt

- The tests run the project's own tests of its measurement code, installing pytest where it is missing, then every
  configuration in signoff/ through `signoff run`, side by side. CI runs them through `.ci/run`, which installs
  what it uses first.

      make test

- The buffer core's layout, its picture, and the project's own LU.b and wide-line space check on it. `make test`
  builds the layout and runs the check before the sign-off.

      make layout
      make layout-png
      make rulecheck

- Longer runs outside CI, with their results recorded in doc/: `make trim-full-all` (all 32 trim codes searched at
  each corner), `make adc-mismatch` (three mismatch samples of the converter at slow), `make crossings` (the
  blocks' shortest benches at six crossings of process, supply, temperature and passives).

`signoff` is the project's sign-off command and a tool this project needs. It runs the benches at the typical, slow
and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet stands in
signoff/pending with its reason and best figure, and while it holds rows the verdict is at best SIGNOFF OPEN.

## Layout of the project
`analog/` holds the leaf subcircuits and `rtl/` the sequencer. `tb/` holds the decks (buf_ac, buf_step,
zener_step, startup and the block benches), trackload, the model's load, the sequencer's testbenches and the
crossings and sine configurations. `bench/` holds the command benches (adc, trim, model, seq_tb, seq_flow) and the
measurement scripts, and `tests/` their tests with their cases and the planted faults. `model/` holds the error
model and its plot script, and `flow/` the sequencer's flow script and constraints.
`layout/` holds the buffer core's layout script, its picture script and the rule check. `signoff/` holds the
configurations (sar10 for the converter, rrbuf for the drawn core), the locked limits and the pending list.
`doc/` holds the datasheet, the review table (design_review.rst), the design notes, the ports, the bench times,
the solver check, the crossings, the sine's results, the records of attempts and the pictures.
