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

## Sign-off

`signoff` is the project's sign-off command and a tool this project needs. It runs the benches at the typical, slow
and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet stands in
signoff/pending with its reason and best figure, and while it holds rows the verdict is at best SIGNOFF OPEN.

## Results

Every figure below is from the CI run of commit 763b676: `.ci/run` on a clean clone with an empty HOME, 8 cores,
whose verdicts were SIGNOFF PASS for signoff/sar10.toml and for signoff/rrbuf.toml. The buffer's core is simulated
from its extracted layout (capacitance only) and every other block from its schematic on sg13_hv transistors with
estimated wire loads, the sequencer in Icarus through ngspice's d_cosim. Model figures come from the error model
fed by block simulations at the same corner and sample. The table holds the specification's rows. The buffer's
UGF and phase margin come from its loop gain, taken by double injection at the break between out and inn with the
buffer driven through inmux from 1 kOhm and loaded by the track load. The buffer's crossing rows, from
signoff/rrbuf.toml, take each column's process and passives at 2.7 and 3.6 V crossed with -40 and 125 C. The
project's own rows, the printed figures and the source of each are in doc/datasheet.md.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| Code error at 0.1 V (LSB) | +-3 | +0.52 | +0.54 | +1.17 | met |
| Code error at 1.25 V (LSB) | +-3 | +0.50 | +0.50 | -0.50 | met |
| Code error at 2.4 V (LSB) | +-3 | +0.44 | +0.46 | +1.25 | met |
| Largest code error of the run (LSB) | 3 | 0.52 | 0.54 | 1.25 | met |
| Model's code less the transistors' at the same input (codes) | 1 | 0 | 0 | 1 | met |
| Calibration, cycles from reset release | 64 | 48 | 48 | 48 | met |
| AVDD current while converting (mA, row at tt) | 1.0 | 0.389 | | | met |
| Buffer UGF spread over CM 0.1..VDD-0.1 V (%) | 20 | 9.4 | 11.2 | 15.3 | met |
| Buffer UGF spread, stretch (%) | 10 | 9.4 | 11.2 | 15.3 | missed at slow and fast |
| Buffer UGF spread at 2.7 and 3.6 V with -40 and 125 C, worst of the four (%) | 20 | 12.4 | 15.4 | 15.3 | met |
| Buffer phase margin, least over CM (deg) | 55 | 72.5 | 77.2 | 63.9 | met |
| Buffer phase margin at 2.7 and 3.6 V with -40 and 125 C, least of the four (deg) | 55 | 66.8 | 71.4 | 61.1 | met |
| Small-step overshoot (%) | 20 | 1.35 | 0.75 | 7.05 | met |
| Start-up settling after the ramp (us) | 10 | 4.77 | 5.88 | 3.83 | met |
| Sequencer testbench failures / outputs unknown after reset | 0 / 0 | 0 / 0 | | | met |
| Sequencer setup / hold slack, worst of slow and fast, 5 % derate (ns) | 0 / 0 | 13.56 / 0.127 | | | met |
| Sequencer router violations | 0 | 0 | | | met |

Mismatch rows, with fixed seeds at each corner:

| Row | Samples | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|---|
| Trim coverage, sigma of offset over the smaller trim excursion | 20 | 0.25 | 0.154 | 0.149 | 0.179 | met |
| Largest trim step (mV) | 20 | 2.44 | 1.49 | 1.51 | 1.42 | met |
| Offset before trim, sigma (mV) | 20 | printed | 3.46 | 3.38 | 3.84 | printed |
| SNDR at -1 dBFS near Nyquist, model (dB) | 10 | 56 | 59.72..60.34 | 59.67..60.44 | 59.67..60.23 | met |
| SNDR, stretch (dB) | 10 | 59 | 59.72..60.34 | 59.67..60.44 | 59.67..60.23 | met |

What is open, with reasons and best figures, is listed in signoff/pending. The design's failures and their fixes
are in doc/design-notes.md, the review table in doc/design_review.rst, and the bench times in doc/bench-times.md.

## Blocks
| Block | File | Circuit |
|---|---|---|
| rrbuf | analog/rrbuf.spice | complementary N and P pairs with an electronic zener between their tails (two diode-connected devices whose current a 3-transistor regulator holds constant, the shunt current through 1.5 kOhm), folded-cascode summing, Monticelli class-AB output, Miller compensation; a unity-gain follower |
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
  conversion (`model_conv*_err_lsb`) and the adc figures. Its exit status is zero when every row it reads is met.
  From a fresh clone of 7e8fdb4 with an empty HOME, it built the layout, simulated and ended with exit status 0
  after 31.9 minutes (56 minutes of CPU), on the 8-core machine beside one other simulation.

      make adc

- The sequencer's testbenches in Icarus, and its flow into build/flow (about a minute on two threads).

      make seq
      make flow

- The error model at one corner, with its INL, DNL and spectrum plots and the buffer's UGF and phase margin
  against CM from the last `make test`'s buf_ac runs of signoff/rrbuf.toml at the corners and their supply and
  temperature crossings, written to doc/img/ (matplotlib is installed where it is missing), and the sine on
  transistors against the model (about 30 minutes).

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
  each corner), `make adc-mismatch` (three mismatch samples of the converter at slow), `make adc-centres` (bin
  centres near each end and at mid-scale beside the model), `make crossings` (the blocks' shortest benches at six
  crossings of process, supply, temperature and passives).

## Layout of the project
`analog/` holds the leaf subcircuits and `rtl/` the sequencer with its timing package. `tb/` holds the decks: the
block benches (buf_ac, buf_step, zener_step, startup and the blk_ decks), the converter's deck adc.spice, the trim
bench's decks (trim_start, trim_fe, trim_pair, trim_cmp), the model's (model_track, model_buffer, model_cdac,
model_noise), the shared includes (supplies, trackload, track_nodesets), the sequencer's testbenches and the
crossings and sine configurations. A command bench writes only what changes from run to run (sources, waveforms
and the control block) as a small include beside the deck. `bench/` holds the command benches (adc, trim, model,
seq_tb, seq_flow), their one ngspice runner and the measurement scripts, and `tests/` their tests with their cases
and the planted faults. `model/` holds the error model and its plot script, and `flow/` the sequencer's flow script
and constraints. `layout/` holds the buffer core's layout script, its picture script and the rule check.
`signoff/` holds the configurations (sar10 for the converter, rrbuf for the drawn core), the locked limits and the
pending list. `doc/` holds the datasheet, the review table (design_review.rst), the design notes, the ports, the
bench times, the solver check, the crossings, the sine's and the mismatch run's results, the records of attempts
and the pictures.
