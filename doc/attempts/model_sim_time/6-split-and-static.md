# Model bench time: splitting the track transient, trapezoidal integration, static ramp

The aim was to cut one model sample at tt by 30 % (from about 150 s of one core in CI) without moving any figure
beyond a tolerance: codes and code errors equal, sndr within 0.1 dB, tau within 1 %, memory errors within 5 uV,
trim residual within 20 uV, ramp offsets within 20 uV. The track transient is three quarters of the sample's time,
so each attempt changed it. None met the memory errors' tolerance, and the bench is left as it was.

Reference, the unchanged bench (commit e001eed), on a shared machine about 1.6 times slower than CI:

| Run | CPU (whole bench) | Walls (s) | Figures |
|---|---|---|---|
| `signoff sim signoff/sar10.toml model --corner tt --samples 0 -j 1` | 245 s | start 3, track 179, buffer 6, cdac 1, noise 4, cmp 49 | memory 31.85 / 3.09 uV, tau 18.010..18.874 ns, offset_fe 1678.45 uV at the top plate, residual -0.617 mV, sndr 60.399 dB, code errors +0.54 / +0.50 / +0.46 LSB |
| the same with `--samples 2 -j 2`, sample 1 | about 227 s | start 3, track 167, buffer 5, cdac 1, noise 6, cmp 44 | memory 31.69 / 8.01 uV, tau 17.524..18.480 ns, residual +0.685 mV, sndr 60.285 dB, code errors -0.46 / -0.50 / -0.54 LSB |

The nominal track transient: 3499 accepted time points, 18.1 us. The attempts below ran the nominal run's own
track deck (same header, cells and start nodesets) with `rusage all`, three at a time, each on one thread.

| Change | CPU | Time points (accepted + rejected), iterations | Figures against the reference | Kept |
|---|---|---|---|---|
| the front end's calibration sample alone, a transient to its read at 285 ns | 22 s | 352 + 122, 1717 | offset_fe 1678.45 uV, equal to the digit: the transient is causal and both start from the same operating point | no, see the next row |
| the two memory steps alone, from an operating point at 0.1 V with cal low (no calibration sample, no ramp, the 0.1 V reference read 100 ns in) | 116 s | 2237 + 806, 10818; Newton failed and dynamic gmin stepping solved | memory 28.99 / 10.70 uV against 31.85 / 3.09: 2.9 and 7.6 uV off | no |
| the whole deck unchanged but for `.options method=trap` | 132 s | 2637 + 839, 12923 | memory 37.83 / 12.85 uV (6.0 and 9.8 uV off); offset_fe 1679.96 uV (1.5 uV); tau 18.014..18.874 ns; first ramp offsets 19 and 19 uV off | no |
| the track state's operating point at 0.1 V with cal low, then a `.dc` sweep of vins over the ramp's 25 levels | op 12 s (696 iterations, by dynamic gmin stepping); the sweep 52 s (2206 iterations, about 65 a level, and gmin stepping again at its first level) | | not read | no |
| `ac` at one level (vins 1.25 V, cal low, from the start's and the track state's nodesets) for tau as -Im(H)/w at 1 and 10 kHz | more than 270 s, stopped: the operating point that `ac` solves for itself failed Newton, dynamic and true gmin stepping and source stepping, and the 10 us transient operating point did not end | | none | no |

What the figures say:

- The memory errors carry about 5 to 10 uV of the integration's error and of the state the steps start from. Any
  change to the transient before or around the steps (the history before the 0.1 V reference, the integration
  method) moved one of them by more than the 5 uV tolerance, though the sum of each step's errors stays near 35 uV.
  A tolerance on them tighter than their numerical noise leaves only changes that keep the transient as it is.
- Splitting the transient would save little even where the figures held: the calibration sample alone costs 22 s,
  since its smp and trk edges, not its return to track, are most of its points, and the steps alone cost 116 s
  against 179 s for the whole deck. Together 138 s, 23 % of the track deck and 17 % of the sample, before anything
  replaces the ramp.
- The ramp cannot move to static analyses cheaply on this load. Its 25 levels cost about 300 time points in the
  transient (about 17 s here). An operating point of the whole track load costs 700 iterations at 17 ms with gmin
  stepping, and at some levels none of Newton, gmin or source stepping converges and ngspice falls to its 10 us
  transient operating point. A `.dc` sweep carries the solution but still took about 65 iterations a level, more
  than the ramp's share of the transient. The nodes that only leakage defines (the drivers' off stacks, the
  shifters' latches) make each static solution slow, as recorded in 5-operating-point.md.
- Trapezoidal integration takes 25 % fewer accepted points (2637 against 3499) and 132 s against the reference's
  179 s (a rough comparison on a shared machine), and moves the memory errors by up to 10 uV.

The sample's time is device evaluation: the operating point's rusage gives 10.0 s of its 12.2 s as matrix load
(PSP 103 through OSDI) and 1.4 s as factoring, on 8216 equations. A 30 % cut with the figures held needs fewer
Newton iterations per time point at the edges of the schedule, or a memory-error tolerance that matches the
figure's numerical noise (about 10 uV). Under such a tolerance the split (a front-end transient of 285 ns and the
steps from an operating point) with trapezoidal integration is the next thing to measure; it was not run together
here, and the ramp would stay in a transient of its own or in the steps' transient.
