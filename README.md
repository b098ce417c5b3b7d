# nukrail_sar10

A 10-bit, 250 kS/s successive-approximation ADC macro for IHP SG13G2, for automotive and industrial sensor
interfaces. It samples 0 V to VREF = 2.5 V rail to rail through a buffer whose transconductance an electronic zener
holds constant over the input common mode, converts on a bottom-plate-sampled cap_cmim array, and trims its
comparator's offset at every reset. AVDD 2.7 to 3.6 V (sg13_hv devices only), DVDD 1.08 to 1.32 V (sg13g2_stdcell
sequencer), -40 to 125 C. Sixteen 4 MHz clock cycles make one conversion.

```
            AVDD domain (sg13_hv)                                            DVDD domain (stdcell)
 vin ──[inmux]──┐        ┌────────────[tgsw]── bus ──┬─[dacdrv b9..b0, bd]── bot9..bot0, botd
 vmid ─┘ cal    └─inp[rrbuf]out─┐                    │   bit + trk (lvlup)        │
                  inn───────────┘                    │                      [cdac 1024 Cu]
 vref ──[vmid: rppd VREF/2]── vmid ──[vcm]── vcm ────┼── topsw(smp) ── top ───────┘
                                                     │                 │
 ibias ─[bias]── ib_buf, ib_vcm                      └──── vcm ──[sacomp + trimdac]── q ──[lvldn]── compb ─┐
                                                                     ^ ck, trim[4:0] (lvlup)              │
 clk, rst_n ─────────────────────────────────────────────────────────────────────────────── [sar_seq] ─────┘
        controls to AVDD: cal, trk, smp, ck, trim[4:0], bits[9:0]     code[9:0], valid, cal_done
```

RESULTS_TABLE

## Blocks
| Block | File | Circuit |
|---|---|---|
| rrbuf | analog/rrbuf.spice | complementary N and P pairs with an electronic zener between their tails (two diode-connected devices whose current a 3-transistor regulator holds constant), folded-cascode summing, Monticelli class-AB output, Miller compensation; a unity-gain follower |
| inmux | analog/inmux.spice | two transmission gates, vin or vmid to the buffer, break-before-make |
| tgsw | analog/tgsw.spice | transmission-gate sampling switch, buffer to bus |
| dacdrv | analog/dacdrv.spice | one bit: bus switch, vref pmos, avss nmos, break-before-make, sized by its unit count |
| cdac | analog/cdac.spice | 1024 unit cap_cmim (2 x 2 um), each its own instance, 512..1 and a dummy |
| topsw | analog/topsw.spice | top plates to vcm, nmos with a half-size dummy; opens first |
| sacomp | analog/sacomp.spice | StrongARM comparator, NAND SR latch, auxiliary trim pair |
| trimdac | analog/trimdac.spice | 5-bit trim: rppd string from vcm, tap multiplexers to the auxiliary pair |
| lvlup, lvldn | analog/lvlup.spice, analog/lvldn.spice | level shifters; one lvlup in every block that takes a control |
| bias, vmid, vcm | analog/bias.spice, analog/vmid.spice, analog/vcm.spice | mirrors from ibias; rppd divider to VREF/2; class-AB follower copy of vmid |
| sar_seq | rtl/sar_seq.sv | sequencer: reset calibration (binary trim search with the input on vmid), then 16-cycle conversions |

`analog/sar_analog.spice` joins the leaves; `tb/trackload.spice` is the buffer's real load in track. Port lists and
sign conventions: docs/ports.md. Each block's sizes carry their reasons beside the devices.

## Calibration
At reset (rst_n low, asynchronous assert, release synchronised by two flops) the sequencer holds track, cal = 1
(the buffer's input on vmid = VREF/2), trim = 10000 and the comparator clock low. After release it tracks vmid for 40
cycles, samples it with the DAC at mid-code, and searches the 5-bit trim code, one comparator decision a cycle;
cal_done rises 48 cycles after the release (row: 64) and conversions follow. The offset of the buffer, the
sampling switches and the comparator at mid-scale is trimmed out; each input pair's own offset remains at the ends
of the range. rst_n is held low for at least 10 us after avdd, dvdd, vref and ibias are in range (startup bench).

## Commands (a fresh machine with the kit, ngspice, Icarus and signoff installed)
- The main job, the whole converter with its sequencer on transistors at the typical corner; it prints each input,
  its code and its code error (`conv*_vin_v`, `conv*_code`, `conv*_err_lsb`) and the adc figures:

      make adc

- The tests: the project's own tests of its measurement code, then every configuration in signoff/ through
  `signoff run` (CI runs this through `.ci/run`, which installs what it uses first):

      make test

`signoff` is the project's sign-off command and a tool this project needs: it runs the benches at the typical, slow
and fast corners, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet stands in
signoff/pending with its reason and best figure; while it holds rows, the verdict is at best SIGNOFF OPEN.

## Layout of the project
`analog/` leaf subcircuits; `rtl/` the sequencer; `tb/` decks (buf_ac, buf_step, startup, block benches) and
trackload; `bench/` command benches (adc, trim) and their measurement code; `tests/` tests of that code with their
cases; `signoff/` the configuration, the locked limits and the pending list; `docs/` review table, design notes,
ports, bench times.
