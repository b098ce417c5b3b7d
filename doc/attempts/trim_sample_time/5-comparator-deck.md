# Trim sample time: the comparator deck

The comparator deck took 32.5 s of CPU at tt, nominal: 4.8 s for the operating-point sweep over the 64 trim
states and about 2 s a 250 ns decision cycle, in 15 cycles (12 decisions). A decision cycle holds about 280
time points, of which about 100 fall in the 5 ns after ck rises (the ck buffer, lvlup, the StrongARM's
regeneration and the inverters behind it) and about 70 at the reset after ck falls.

The code 11111 in conversion is now found in three decisions instead of five. The latch decides on the
preamplifier's output, and the output at which it decides (the latch level) is the same at both codes: at tt,
nominal, it lay between -1.106 and -0.863 mV at 10000 while calibrating and between -1.017 and -0.760 mV at
11111, and the latch's early imbalance crossed zero at -1.006 and -1.002 mV. The first code's decisions
bracket that level to half its finest step, 22 uV at the top plate. In the cycle in which the trim and cal
inputs move, the bottom plate moves to the old prediction, and at the end of that cycle the preamplifier's
output there gives the top-plate voltage at which it reaches the latch level. The first decision is made at the
grid point nearest to it, the second at its neighbour on the side that the first shows, and the third halves
the bracket or, where the threshold lies beyond, takes the next grid point. The grid is the old one, so the
threshold at 11111 lies within a quarter of the old final bracket (12 uV) of the old value, with half the
bracket. The operating-point sweep steps through the states in Gray code, one level shifter at a time, and from
63 down to 0. The run's last decision is read 30 ns after its ck rises, and the run ends there: no decision
follows, so the latch's reset and the rest of that cycle (about 90 time points) are not simulated. This also
shortens the model bench's comparator run.

| Change | Figure | Run |
|---|---|---|
| `option reltol=1e-3`, `1e-2` with trtol 30, or chgtol 1e-12 with abstol 1e-9, set by the control block 4 ns after ck rises and reset where q is read | no effect: the three runs agree to the last digit, so an option set between stop and resume does not reach the paused transient; 33.5 s against 33.0 s | comparator deck, tt, nominal |
| maximum step 10 ns or 20 ns instead of 5 ns | 29.1 and 29.4 s against about 30 s, but the points read before any ck move: threshold at 10000 +15 and -6 uV, the main gain 1.4 % at 20 ns | the same |
| the later code's prediction read at T_READ_V of the cycle in which the trim moves | 0.28 mV off: the trim inputs settle with a time constant of about 40 ns and the preamplifier's output was 1.5 mV short of its final value | the same |
| two decisions for 11111 (nearest grid point and its neighbour) | they bracket only a threshold within half a step (24 uV) of the prediction, which missed the thresholds found by 7 to 22 uV: too little margin | signoff sim trim, tt, slow and fast nominal, tt samples 1 and 2 |
| three decisions for 11111 (kept) | thresholds at 11111 12 uV above the old ones, every other figure within 0.1 % | signoff sim trim, tt, nominal and samples 1 and 2 |
| Gray-code sweep (kept) | 2466 against 2833 iterations for the sweep alone at tt, nominal; gmin stepping at 6 and 9 points against 12 and 18 in samples 1 and 2 | comparator deck, tt |
| the last decision read 30 ns after its ck rises, the run ending there (kept) | the same decisions at tt, nominal, with all codes and with the first code alone | comparator deck, tt, nominal |
| the sweep from 0 up to 63 (before) | ngspice refused the breakpoint of the first stop after it, because the sweep leaves 63 as the time, with a warning on stderr that once split a mux line of the log | signoff sim trim, tt, sample 2 |

The first code's bisection was cut at the same time from eight decisions over 6 mV a side to seven over 3 mV a
side. In the CI run of d4f4235 the threshold at 10000 lay beyond 3 mV of the prediction in four of twenty
samples at fast, which ended those samples, and the bracket is 6 mV a side with eight decisions again.

The 15 s aimed at is not met. Eleven decisions remain, eight of them the bisection at 10000, which no figure read
before any ck can shorten: the latch pair's mismatch alone moves the latch level by 2.2 mV (one sigma) at the
preamplifier's output, 7.6 mV in sample 1. The latch's early imbalance was looked at as a finer reading. Read at a fixed 2.75 ns after ck rises,
it is linear only within about 1 mV of the latch level, and that instant follows the delays of the ck buffer
and lvlup, which change with the corner. Read where the
common mode of its outputs crosses 0.2 to 1.0 V, it is linear over several millivolts but crosses zero 0.04 to
0.3 mV from the latch level (8 to 55 uV at the top plate), more than half the finest step at 10000, before any
mismatch of the regenerating pairs. It was not used.

CPU seconds of the comparator deck (ngspice alone, the decks written by `signoff sim signoff/sar10.toml trim`,
two runs side by side on the shared machine):

| Run | Before | After |
|---|---|---|
| trim, tt, nominal (15 and 13 cycles, the last one cut) | 43.2 s; 4726 time points, 16824 transient and 3040 other iterations | 35.7 s; 3827 time points, 13571 and 2597 |
| the same, a second pair, before the last cycle was cut | 57.0 s and 50.8 s | 47.3 s and 44.4 s; 3969 time points |
| trim, tt, sample 2, before the last cycle was cut | 69.8 s; 4518 time points, 16329 and 10165 | 49.1 s; 3825 time points, 13780 and 5520 |
| model, tt, nominal (the first code alone, 9 cycles) | 23.6 s; 2752 time points, 9739 and 3040 | 22.0 s; 2611 time points, 9228 and 2597 |

The machine ran other simulations at a load of about 4, which raised every time against the 32.5 s measured
before at tt; each pair compares within itself. The deck takes 17 % less CPU at tt, nominal (about 27 s against
32.5 s on a quiet machine), about 30 % less in sample 2, where the Gray-code sweep halved the operating-point
iterations, and 7 % less in the model bench.

Figures before and after (`signoff sim signoff/sar10.toml trim --corner tt --samples 0` and `--samples 2`):

| Figure | tt nominal before | after | sample 1 before | after | sample 2 before | after |
|---|---|---|---|---|---|---|
| threshold at 10000, cal (mV) | +0.183 | +0.183 | -4.462 | -4.462 | +2.471 | +2.471 |
| threshold at 11111 (mV) | +21.529 | +21.542 | +16.971 | +16.983 | +23.833 | +23.845 |
| bracket at 11111 (mV) | 0.048 | 0.025 | 0.048 | 0.024 | 0.048 | 0.024 |
| cal_code | 17 | 17 | 20 | 20 | 14 | 14 |
| step_mv | 1.4415 | 1.4423 | 1.46249 | 1.46332 | 1.45554 | 1.45638 |
| step_min_mv | 1.4415 | 1.4423 | 1.43092 | 1.43174 | 1.4346 | 1.43542 |
| trim_up_mv, trim_down_mv | 22.343 | 22.356 | 22.4108 | 22.4236 | 22.3515 | 22.3643 |
| trim_gain | 0.50262 | 0.50292 | 0.503109 | 0.503397 | 0.500389 | 0.500675 |
| trim_gain_dc | 0.5073 | 0.5073 | 0.506816 | 0.506817 | 0.505783 | 0.505783 |
| attenuation | 0.95539 | 0.95539 | 0.956345 | 0.956345 | 0.955712 | 0.955712 |
| offset_mv | 1.5804 | 1.5804 | | | | |

At tt, nominal, the thresholds are nearly equal from step to step, so step_max_code and step_min_code (3 and 9
before, 13 and 16 after) name steps that differ in the fifth digit. The nominal runs at slow and fast solve:
thresholds +0.030 and +21.758 mV at slow, +0.283 and +20.663 mV at fast, cal_code 16 and 17, the 11111
prediction 19 and 21 uV off. `signoff sim signoff/sar10.toml model --corner tt --samples 0` gives every figure as
before, trim_residual_mv -0.66499 and trim_cal_code 17.
