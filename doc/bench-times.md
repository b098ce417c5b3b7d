# Bench run times

All times are from the CI run of commit 7e8fdb4: `.ci/run` on a clean clone with an empty HOME, 8 cores, alone on
the machine. `make signoff` runs signoff/sar10.toml and signoff/rrbuf.toml side by side, each with signoff's default
of one job a core. A run's time is from its deck to its last log, so it includes any sharing of the machine, which
held 8 to 14 simulations for most of the run. rrbuf is simulated from its extracted core and every other block from
its schematic.

| Bench | Runs | Time a run | Sum of the runs' times | Plan |
|---|---|---|---|---|
| adc | 3 corners, two conversion runs and the model's block simulations each | 38.8 / 41.0 / 31.4 min (tt / slow / fast), the longer run's ngspice 2331 / 2462 / 1884 s | 111 min | 15 min |
| trim | 60 samples and 3 nominal runs | 96 / 97 / 116 s a sample on average (64 to 195 s) | 108 min | 40 s a sample |
| model | 30 samples and a nominal run at tt | 565 / 368 / 294 s a sample on average (221 to 1308 s), 221 s the nominal run | 208 min | 1 min a sample |
| buf_ac | 3 corners in sar10, 3 in rrbuf | 147 to 256 s | 19 min | 2 min |
| buf_step | 3 corners | 136 to 159 s | 8 min | 2 min |
| startup | 3 corners | 97 to 284 s | 10 min | 2 min |
| zener_step | 3 corners | 62 to 67 s | 3 min | |
| seq_flow | one run, two threads | 102 s | 2 min | |
| seq_tb | one run | under 1 s | | |
| faults (buf_step, startup, model, seq_tb; lvs) | 4 runs and one match | 207 to 249 s, seq_tb under 1 s | 12 min | |

The whole run took 64.3 minutes of wall time and 475 core-minutes (28499 s of user and system CPU, /usr/bin/time
over .ci/run), with the verdicts SIGNOFF PASS for sar10 and SIGNOFF PASS for rrbuf. Both are over the budget of
30 minutes and 200 core-minutes. Each run but adc's and seq_flow's is one ngspice process on one thread, so the sums
of their times bound their core-minutes from above. The adc bench holds two ngspice runs and the model's block
simulations, and its core-minutes are about twice its time. The adc runs begin 15 minutes in, after the first
trim samples, and end 56 minutes in. The faults begin when the specification's rows end, 60 minutes in.

In the model bench, 8 of the 30 samples stopped their track transient with 'timestep too small' at avdd at a
control edge at least once and ran it again under the next solver setting, 13 runs of the track transient in all,
each costing up to a whole run (doc/attempts/model_sim_time/7-track-solver-settings.md).

The CI run of d4f4235, the same benches but for a 3 mV bracket at the trim search's first code, took 57.0 minutes
and 416 core-minutes with the verdict SIGNOFF FAIL for sar10: four trim samples and two model samples at fast found
no threshold at 10000.

No run pinned to two cores was made. At 475 core-minutes it would take about four hours on two cores, twice CI's
120 minutes, and the adc runs, which took 31 to 41 minutes here against signoff's time-out of 45 minutes, would
share two cores with a third simulation. This stands in signoff/pending as ci_time.
