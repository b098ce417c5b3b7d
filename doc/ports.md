# Leaf ports and conventions

Every analog leaf is one file `analog/NAME.spice` holding `.subckt NAME`, on sg13_hv devices, with the reason for
each size in a short comment beside the device and estimated wire loads as plain capacitors marked `* wire`.

## Conventions
- Supplies: `avdd` (2.7 to 3.6 V), `avss` (0 V, also the substrate), `dvdd` (1.08 to 1.32 V). avss and dvss are one
  net in every bench.
- Every control enters a block at DVDD level, active high, and passes an `lvlup` inside the block that it drives.
- Bias: a consumer takes its bias as a current that the `bias` block sinks out of the consumer's `ib` pin (an
  sg13_hv nmos mirror output, which needs at least 0.4 V at the pin). The consumer mirrors it inside (a
  diode-connected pmos to avdd, or whatever it needs).
- Comparator sign: `q` is high when `inp - inn` is above the comparator's threshold. The threshold rises with the
  trim code; trim 10000 is the middle of the range.
- DAC sign: in conversion a bottom plate goes to `vref` when its bit is 1 and to `avss` when it is 0, so that
  `v(top) - v(vcm) = (Vdac - Vin) * Ctot / (Ctot + Ctop)`; `q = 1` means the trial code is above the input, and the
  sequencer clears that bit.

## Ports
| Cell | Ports (in order) | Parameters |
|---|---|---|
| lvlup | `in out outb dvdd avdd avss` — `in` at DVDD level; `out` = in, `outb` = not in, both at AVDD level | |
| lvldn | `in outb dvdd avss` — `in` at AVDD level; `outb` = not in at DVDD level | |
| inmux | `vin vmid cal out dvdd avdd avss` — cal = 1: vmid to out; cal = 0: vin to out; break-before-make | |
| tgsw | `a b trk dvdd avdd avss` — trk = 1: a (rrbuf out) to b (bus) | |
| topsw | `top vcm smp dvdd avdd avss` — smp = 1: top to vcm | |
| cdac | `top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd` — 512..1 units on b9..b0, one dummy unit on bd | |
| dacdrv | `bot bus vref bit trkb dvdd avdd avss` — trkb (AVDD level, from the one trk level shifter in sar_analog) = 0: bot to bus; trkb = 1: bot to vref if bit, else to avss; break-before-make | `n` = units on bot |
| sacomp | `inp inn ck cal t4 t3 t2 t1 t0 q ib dvdd avdd avss` — ck = 1 evaluates, ck = 0 resets the StrongARM; the SR latch holds q (AVDD level); cal = 1 lowers every threshold by half a trim step | |
| trimdac | instantiated inside sacomp; its ports are sacomp's own business | |
| rrbuf | `inp inn out ib avdd avss` — used as a follower (inn tied to out) | |
| vmid | `vref vmid avss` — rppd divider to VREF/2 with its decoupling | |
| vcm | `vmid vcm ib avdd avss` — low-impedance copy of vmid | |
| bias | `ibias ib_buf ib_cmp ib_vcm avdd avss` — ibias: 10 uA from the bench into a diode-connected nmos | |

`analog/sar_analog.spice` joins the leaves as `sar_analog`:
`vin vref ibias cal trk smp ck t4 t3 t2 t1 t0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 compb dvdd avdd avss`,
where every control is at DVDD level and `compb` is the comparator's result inverted, at DVDD level (lvldn's output);
the bench turns it back through the kit's sg13g2_inv_1.
`tb/trackload.spice` is the buffer's load in track:
`.subckt trackload out vmid vref ibias trk smp ib_buf top vcm dvdd avdd avss` — tgsw from `out` to the bus, eleven
dacdrv bus switches (bits low), cdac, topsw, vcm and bias; `ib_buf` is the bias block's current for rrbuf.
