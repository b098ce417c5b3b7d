# Bench run times

All times are from the CI run of commit 52bcd3d: `.ci/run` on a clean clone with an empty HOME, 8 cores, alone on
the machine. `make signoff` runs signoff/sar10.toml and signoff/rrbuf.toml side by side, each with signoff's default
of one job a core. A run's time is from its deck to its last log, so it includes any sharing of the machine, which
held 8 to 16 simulations for most of the run. rrbuf is simulated from its extracted core and every other block from
its schematic.

| Bench | Runs | Time a run | Sum of the runs' times | Plan |
|---|---|---|---|---|
| adc | 3 corners, two conversion runs and the model's block simulations each | 44.0 / 26.1 / 32.2 min (tt / slow / fast) | 102 min | 15 min |
| trim | 60 samples and 3 nominal runs | 147 / 95 / 74 s a sample on average (46 to 235 s) | 108 min | 40 s a sample |
| model | 30 samples and a nominal run at tt | 386 / 252 / 211 s a sample on average (152 to 612 s), 155 s the nominal run | 144 min | 1 min a sample |
| buf_ac | 3 corners in sar10, 3 corners and their 12 supply and temperature crossings in rrbuf | 341 to 591 s | 131 min | 2 min |
| buf_step | 3 corners | 166 to 203 s | 9 min | 2 min |
| startup | 3 corners | 144 to 338 s | 12 min | 2 min |
| zener_step | 3 corners | 45 to 53 s | 2 min | |
| seq_flow | one run, two threads | 69 s | 1 min | |
| seq_tb | one run | under 1 s | | |
| faults (buf_step, startup, model, seq_tb; lvs) | 4 runs and one match | 170 s for the four, the match 6 s | 3 min | |

The whole run took 64.8 minutes of wall time and 414 core-minutes (24813 s of user and system CPU, /usr/bin/time
over .ci/run), with the verdicts SIGNOFF PASS for sar10 and SIGNOFF PASS for rrbuf. Both are over the budget of
30 minutes and 200 core-minutes. Each run but adc's and seq_flow's is one ngspice process on one thread, so the sums
of their times bound their core-minutes from above. The adc bench holds two ngspice runs and the model's block
simulations, and its core-minutes are about twice its time. The adc runs begin 18 minutes in, after the first
trim samples, and end 62 minutes in. The faults begin when the specification's rows end, 62 minutes in.

Nine of the 30 model samples stopped their track transient with 'timestep too small' at avdd at a control edge
and ran it again with vntol 1e-6 and chgtol 1e-16, which solved each of them. Thirteen trim samples ran a deck
again under a later solver setting, and one of them needed the last, the transient operating point alone, for its
start.

No run pinned to two cores was made. At 414 core-minutes it would take about three and a half hours on two cores,
past CI's 120 minutes, and the adc run at tt, which took 44 minutes here against the bench's time-out of 60
minutes, would share two cores with a third simulation. This stands in signoff/pending as ci_time.
