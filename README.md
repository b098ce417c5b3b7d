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

## Results (schematic)

Every figure below is from the schematic: each block on sg13_hv transistors with estimated wire loads, the sequencer
in Icarus through ngspice's d_cosim; nothing is drawn or extracted yet. Runs: **CI** is `signoff run
signoff/sar10.toml` from `.ci/run` on a clean clone of commit f181907 on 2026-12-25 (tables in
build/signoff/sar10/; trim with 20 fixed-seed mismatch samples at each corner); its verdict was SIGNOFF OPEN, every
unmet or unbuilt item standing in signoff/pending. Limits are the specification's.

| Row | Limit | tt | slow | fast | Run | State |
|---|---|---|---|---|---|---|
| Code error at 0.1 V (LSB) | +-3 | +0.50 | -0.46 | +0.67 | CI adc | met |
| Code error at 1.25 V (LSB) | +-3 | -0.50 | -0.50 | -0.50 | CI adc | met |
| Code error at 2.4 V (LSB) | +-3 | +0.43 | -0.54 | +0.55 | CI adc | met |
| Largest code error over the run (LSB) | 3 | 0.54 | 0.54 | 0.67 | CI adc | met |
| Calibration, cycles from reset release | 64 | 48 | 48 | 48 | CI adc | met |
| AVDD current while converting (mA; the row is at tt) | 1.0 | 0.417 | 0.355 | 0.447 | CI adc | met |
| Trim code after a short reset less the first (codes, project row) | +-1 | 0 | 0 | 0 | CI adc | met |
| Buffer UGF spread over CM 0.1..VDD-0.1 V (%) | 20 | 14.3 | 14.7 | 18.0 | CI buf_ac | met |
| Buffer phase margin, least over CM (deg) | 55 | 72.2 | 76.6 | 64.6 | CI buf_ac | met |
| Buffer UGF at mid-range / least over CM (MHz, plan >= 15) | | 23.7 / 20.7 | 25.2 / 21.8 | 20.0 / 17.2 | CI buf_ac | printed |
| Tracking delay tau = 1/(2 pi UGF) over CM (ns) | | 5.88..7.69 | 5.50..7.29 | 6.75..9.26 | CI buf_ac | printed |
| Second-stage gain at 0.1 / VDD-0.1 V (dB, plan 20) | | 20.6 / 21.0 | 25.7 / 24.9 | 15.5 / 17.5 | CI buf_ac | printed; below the plan at fast |
| Small-step overshoot (%) | 20 | 4.0 | 0.5 | 9.7 | CI buf_step | met |
| vcm overshoot after the array's kick (%) | | 0 | 0 | 0 | CI buf_step | printed |
| Start-up settling after the ramp (us) | 10 | 4.77 | 5.87 | 3.83 | CI startup | met |
| Trim coverage, sigma of offset / range | 0.25 | 0.145 | 0.136 | 0.174 | CI trim | met |
| Largest trim step (mV) | 2.44 | 1.417 | 1.478 | 1.358 | CI trim | met |
| Offset before trim, sigma (mV, printed) | | 3.03 | 2.89 | 3.46 | CI trim | printed |
| Offset before trim without mismatch (mV, project row) | +-3 | 1.43 | 0.63 | 2.11 | CI trim | met |
| SNDR, model (dB) | 56 | | | | | not built |

A planted fault (tests/faults/rrbuf_miller_to_avss.patch, applied by `signoff run` to a copy: rrbuf's Miller
capacitor for the output nmos wired to avss) drops buf_ac's least phase margin to 39.6 / 35.3 deg at tt / fast in
the CI run; at slow its operating point at CM 0.8 V stops, so the case is not caught cleanly and stands in
signoff/pending as a listed miss.

What is open, with reasons and best figures, is listed in signoff/pending; the design's failures and their fixes
are in doc/design-notes.md, and the review table in doc/design_review.rst.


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

## Calibration
At reset (rst_n low, asynchronous assert, release synchronised by two flops) the sequencer holds track, cal = 1
(the buffer's input on vmid = VREF/2), trim = 10000 and the comparator clock low. After release it tracks vmid for 40
cycles, samples it with the DAC at mid-code, and searches the 5-bit trim code, one comparator decision a cycle.
While cal is high every trim threshold sits half a step below its value in conversion, so the search ends on the
conversion threshold nearest the offset and leaves at most half a step of either sign. cal_done rises 48 cycles after
the release and conversions follow. The offset of the buffer, the sampling switches and the comparator at mid-scale
is trimmed out. What each input pair's own offset leaves at the ends of the range is measured for every mismatch
sample by the trim bench. rst_n is held low for at least 10 us after avdd, dvdd, vref and ibias are in range
(startup bench).

## Commands
A fresh machine needs the kit, ngspice, Icarus and signoff.

- The main job, the whole converter with its sequencer on transistors at the typical corner, prints each input,
  its code and its code error (`conv*_vin_v`, `conv*_code`, `conv*_err_lsb`) and the adc figures. It takes about
  16 minutes. Its exit status is not zero while the row model_agree has no value, which comes with the error model;
  every figure is printed before that.

      make adc

- The tests run the project's own tests of its measurement code, installing pytest where it is missing, then every
  configuration in signoff/ through `signoff run`. CI runs them through `.ci/run`, which installs what it uses first.

      make test

- Longer runs outside CI, with their results recorded in doc/: `make trim-full-all` (all 32 trim codes searched at
  each corner), `make adc-mismatch` (three mismatch samples of the converter at slow), `make crossings` (the
  blocks' shortest benches at six crossings of process, supply, temperature and passives).

`signoff` is the project's sign-off command and a tool this project needs. It runs the benches at the typical, slow
and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet stands in
signoff/pending with its reason and best figure, and while it holds rows the verdict is at best SIGNOFF OPEN.

## Layout of the project
`analog/` holds the leaf subcircuits and `rtl/` the sequencer. `tb/` holds the decks (buf_ac, buf_step,
zener_step, startup and the block benches), trackload and the crossings configuration. `bench/` holds the command
benches (adc, trim) and the measurement scripts, and `tests/` their tests with their cases and the planted faults.
`signoff/` holds the configuration, the locked limits and the pending list. `doc/` holds the review table
(design_review.rst), the design notes, the ports, the bench times, the solver check, the crossings and the records
of attempts.
