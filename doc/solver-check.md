# Solver settings of the adc benches

The adc bench runs with gear integration, the KLU solver and a trtol of 14, twice ngspice's
default. ngspice lowers trtol to 1 for the whole circuit whenever the deck holds XSPICE devices (the sequencer's
d_cosim and its bridges), which roughly doubles the time points of every bit cycle. The control variable `xtrtol`
sets it. The tolerances are unchanged: reltol 1e-4, vntol 1e-5, chgtol 1e-15 and rshunt 1e12.

The adc bench converts in two ngspice runs side by side, each of which powers up and calibrates on its own. The
first converts 0.1 V and 1.25 V and goes on to a one-cycle reset during a 2.4 V conversion and a second
calibration, the second converts 2.4 V and the bin centre near mid-scale. The checks below ran before the
recalibration moved from a bench of its own, adc_recal, into the first run.

## Check of trtol 7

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

## Check of the two runs and trtol 14

Each setting ran the decks written by `bench/adc.py --deck-only` at tt from the schematic, one ngspice process a
deck, three at a time on the shared 8-core machine. Iterations are ngspice's count of Newton iterations, which does
not depend on the machine's load; the CPU times compare only roughly.

| Setting | Runs | trtol | Iterations | CPU time a run |
|---|---|---|---|---|
| D, before | one run of four conversions | 7 | 169056 | 958 s |
| E | 0.1 and 1.25 V / 2.4 V and the bin centre | 7 | 102188 / 129775 | 612 s / 745 s |
| F, chosen | 0.1 and 1.25 V / 2.4 V and the bin centre | 14 | 86963 / 89376 | 509 s / 535 s |

| Conversion | Input (V) | Code D | Code E | Code F | Error D (LSB) | Error E (LSB) | Error F (LSB) |
|---|---|---|---|---|---|---|---|
| 1 | 0.1001 | 41 | 41 | 41 | +0.5043 | +0.5043 | +0.5056 |
| 2 | 1.2500 | 512 | 512 | 512 | +0.4996 | +0.4996 | +0.4996 |
| 3 | 2.4001 | 983 | 983 | 983 | +0.4297 | +0.4297 | +0.4305 |
| 4 | 1.2512 | 512 | 512 | 512 | -0.0001 | -0.0001 | -0.0001 |

Every code is the same and the code errors differ from D by at most 0.0013 LSB. Both runs of E and F find trim
code 17 in 48 cycles. bufout and the bus reach the same excursions within 0.6 mV. The AVDD current while
converting reads 0.4114 mA with two runs against 0.4133 mA with one: in the second run 2.4 V follows calibration,
so the buffer slews to it while tracking, where in one run it slewed in the conversion before.

At slow and fast, F gives the codes of the CI run of b643cd9 (one run, trtol 7) at every input. The code
errors move by at most 0.0005 LSB at slow and 0.011 LSB at fast, where the input read at the sampling instant
moves by up to 27 uV. The AVDD current reads 0.3547 and 0.4377 mA against 0.3562 and 0.4391 mA. The adc_recal
bench with trtol 14 finds the same trim codes as that CI run at each corner (17 and 17 at tt and fast, 16 and 16
at slow) in 48 cycles after each reset. The second of three mismatch samples at slow (seed 2), which stopped C in
the supply ramp, passes the ramp with F.

Three other changes were tried on the two runs and not kept. A longest time step of 25 ns in place of 5 ns took
3 % more iterations in the first run and 8 % fewer in the second, and it moved the input read at the sampling instant by up
to 0.25 mV (0.1 LSB), because that read falls 1 ns after the sampling edge. Converting the bin centre before
2.4 V in the second run took 119351 iterations at trtol 7 against 129775, and it read the inputs up to 70 uV apart from D.
`itl4=30` left the iteration count unchanged: the rejected time points are rejected for their truncation error,
not for Newton failures.

## Check of the recalibration after the conversions

The adc_recal bench powered up, calibrated, converted 2.4 V, cut that conversion with a one-cycle reset and
calibrated again, in a run of its own at each corner. The adc bench's first run now goes on to the same reset and
recalibration after its two conversions, and the second run is unchanged. The CI run of 7e8fdb4 gives, against the
CI run of 81d3e05 (adc and adc_recal), both on the schematic with rrbuf's extracted core:

| Figure | tt | slow | fast | Against 81d3e05 |
|---|---|---|---|---|
| codes at 0.1, 1.25, 2.4 V and the bin centre | 41, 512, 983, 512 | 41, 512, 983, 512 | 40, 511, 983, 512 | the same |
| code errors at 0.1, 1.25, 2.4 V (LSB) | +0.519, +0.500, +0.439 | +0.540, +0.502, +0.462 | +0.226, -0.498, +1.268 | equal to two decimals |
| trim code at power-up, after the short reset | 17, 17 | 16, 16 | 17, 17 | the same as adc_recal's |
| cycles of the recalibration | 48 | 48 | 48 | the same |
| AVDD current while converting (mA) | 0.4113 | 0.3547 | 0.4377 | the same |

The figures read before the reset are unchanged, since the reset and the step to 2.4 V come after the last valid.

## Where the time goes

A bit cycle costs about 900 time points with trtol 1 (trap and KLU), against about 70 for a cycle of tracking. About
550 of them fall in the 3 ns after the rising clock edge, while the drivers move the bottom plates. About 280 follow
the falling edge, while the comparator decides. With trtol 7 these counts fall to about 290 and 150.

Runs cut short at tt with trtol 7 divide a run's 52531 time points and 169056 iterations as follows. The supply
ramp up to reset release takes 7135 iterations (42 s), and calibration 24851 more (ramp and calibration 182 s,
19 % of the time points). A conversion takes 33000 to 50000 iterations, so each of the two runs spends about
30 % of its time on the ramp and calibration that the one run did once.
