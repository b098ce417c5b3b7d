# Solver settings of the adc benches

The adc and adc_recal benches run with gear integration, the KLU solver and ngspice's default trtol of 7.
ngspice lowers trtol to 1 for the whole circuit whenever the deck holds XSPICE devices (the sequencer's d_cosim
and its bridges), which roughly doubles the time points of every bit cycle. The control variable `xtrtol` keeps
the default. The tolerances are unchanged: reltol 1e-4, vntol 1e-5, chgtol 1e-15 and rshunt 1e12.

## Check

Each setting ran the same deck, written by `bench/adc.py --deck-only` at tt from the schematic with the shared
trk shifter. The runs shared the 8-core machine with other simulations at a load average of 5 to 7, so the
times compare only roughly.

| Setting | Integration | Solver | trtol | adc wall time | adc_recal wall time |
|---|---|---|---|---|---|
| A, before | gear | Sparse | 1 (cut by ngspice) | 1893 s | 757 s |
| B | trap | KLU | 1 (cut by ngspice) | 1407 s | |
| C | trap | KLU | 7 (xtrtol) | 832 s | 588 s |
| D, chosen | gear | KLU | 7 (xtrtol) | 990 s | 506 s |

| Conversion | Input (V) | Code A | Code B | Code C | Code D | Error A (LSB) | Error B (LSB) | Error C (LSB) | Error D (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.1001 | 41 | 41 | 41 | 41 | +0.5026 | +0.5025 | +0.5032 | +0.5033 |
| 2 | 1.2500 | 511 | 511 | 511 | 511 | -0.5000 | -0.5000 | -0.5000 | -0.5004 |
| 3 | 2.4001 | 983 | 983 | 983 | 983 | +0.4285 | +0.4285 | +0.4289 | +0.4293 |
| 4 | 1.2512 | 512 | 512 | 512 | 512 | -0.0001 | -0.0001 | -0.0001 | -0.0001 |

Every code is the same and the code errors differ from A by at most 0.0008 LSB, against the 0.1 LSB allowed. The
other figures agree as well. With each setting the trim code is 17 after power-up and 17 after the short reset,
calibration takes 48 cycles and the AVDD current is 0.408 mA. bufout and the bus reach the same excursions
within 1 mV.

C was the fastest, but it stopped the second of three mismatch samples at slow (seed 2) 1.26 us into the supply
ramp with 'timestep too small'. The same sample passes the ramp with A, with B and with D, and converts with D.

## Where the time goes

A bit cycle costs about 900 time points with trtol 1 (trap and KLU), against about 70 for a cycle of tracking. About
550 of them fall in the 3 ns after the rising clock edge, while the drivers move the bottom plates. About 280 follow
the falling edge, while the comparator decides. With trtol 7 these counts fall to about 290 and 150. The ramp and
calibration take about 30 % of the adc run, and the four conversions take the rest.
