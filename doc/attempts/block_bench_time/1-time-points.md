# buf_step and startup time: where the time points go

Both benches were run at tt on signoff/sar10.toml, first by `signoff sim` for the reference figures and then by
ngspice on the deck that signoff wrote, with `rusage traniter tranpoints accept rejected` and the time of every
accepted point written out after the run. Times are user CPU of one ngspice process on the 8-core machine shared
with other simulations at a load average of 5 to 8, which moves a run's time by up to a third from one run to
the next.

## buf_step

The unchanged bench took 98.7 s in `signoff sim` and 88.7 s in ngspice alone: 4092 time points (3927 accepted,
165 rejected) and 9789 Newton iterations, 2.5 a point. Of the 3926 accepted steps, 3273 are at the 4 ns limit, so
the limit sets the bench's time. Every 0.4 us of the 14 us run holds 100 to 115 points, and the three intervals
with the large swings 169 to 199. The windows that the figures read (0.8 us from each small step, and 11 to 14 us)
hold 2261 of the points. The 4 ns limit cannot be kept to them alone, since ngspice takes one limit for the whole
transient.

| Change | Points | Iterations | CPU | Largest figure change |
|---|---|---|---|---|
| none | 4092 | 9789 | 88.7 s | |
| `itl4=40` | 4092 | 9789 | 111.8 s | none |
| `trtol=1`, 20 ns limit | 2525 | 7151 | 75.6 s | overshoot_up_pct_5 3.7 to 0.9 %, overshoot_pct 12.55 to 12.15 % |
| KLU | 4097 | 15351 | 152.3 s | overshoot_pct 12.55 to 12.65 % |

The unchanged figures are overshoot_pct 12.55 % (block 5 down, VDD-0.2 V), 0.25 to 0.85 % in blocks 0 to 4,
vcm_kick_up_mv 281.7 and vcm_kick_down_mv 82.8. The same Newton limit gave the same points, so no step is rejected
for want of Newton iterations. A tighter truncation error with a longer limit moved the high-CM overshoots by far
more than the 0.1 %-point allowed, and KLU needed more iterations. Not changed.

## startup

The unchanged bench took 140.3 s in `signoff sim` and 110.3 s in ngspice alone: 3266 time points (2659 accepted,
607 rejected) and 9400 Newton iterations. 1263 accepted points fall between 2 and 5 us of the supply ramp, where
the blocks start, with steps down to 8 ps, and 1335 steps are at the 20 ns limit, 701 of them after 16 us where
only the final averages (28 to 30 us) are read.

| Change | Points | Iterations | CPU | Largest figure change |
|---|---|---|---|---|
| none | 3266 | 9400 | 110.3 s | |
| `itl4=40` | 3266 | 9400 | 140.2 s | none |
| KLU | 3267 | 9443 | 107.2 s | settle_vcm_us 4.6320 to 4.6332 us |

The unchanged figures are settle_us 4.7772 us (buf), vcm_offset_mv -104.048, vmid_err_mv -0.005,
buf_offset_mv -0.003 and iavdd_reset_ua 403.94. The rejected points come from the truncation error, not from
Newton, since a higher Newton limit changed no count. KLU gave the same points and iterations, and its 3 % lies
within the scatter of the load. Not changed.
