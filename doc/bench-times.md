# Bench run times

All times are from the CI run of commit 763b676: `.ci/run` on a clean clone with an empty HOME, 8 cores. Three
simulations at the lowest priority shared the machine for its first 50 minutes, and two at normal priority for its
last 6 minutes. `make signoff` runs signoff/sar10.toml and signoff/rrbuf.toml side by side, each with signoff's
default of one job a core. A run's time is from its deck to its last log, so it includes any sharing of the machine,
which held 8 to 16 simulations for most of the run. rrbuf is simulated from its extracted core and every other block
from its schematic.

| Bench | Runs | Time a run | Sum of the runs' times | Plan |
|---|---|---|---|---|
| adc | 3 corners, two conversion runs and the model's block simulations each | 52.2 / 44.5 / 52.7 min (tt / slow / fast) | 149 min | 15 min |
| trim | 60 samples and 3 nominal runs | 135 / 173 / 217 s a sample on average (108 to 651 s) | 179 min | 40 s a sample |
| model | 30 samples and a nominal run at tt | 662 / 492 / 411 s a sample on average (306 to 1067 s), 235 s the nominal run | 265 min | 1 min a sample |
| buf_ac | 3 corners in sar10, 3 corners and their 12 supply and temperature crossings in rrbuf | 632 to 1330 s | 262 min | 2 min |
| buf_step | 3 corners | 129 to 161 s | 7 min | 2 min |
| startup | 3 corners | 113 to 263 s | 9 min | 2 min |
| zener_step | 3 corners | 65 to 71 s | 3 min | |
| seq_flow | one run, two threads | 97 s | 2 min | |
| seq_tb | one run | under 1 s | | |
| faults (buf_step, startup, model, seq_tb; lvs) | 4 runs and one match | 244 s for the four, the match 18 s | 4 min | |

The whole run took 88.9 minutes of wall time and 667 core-minutes (40010 s of user and system CPU, `time` over
.ci/run), with the verdicts SIGNOFF PASS for sar10 and SIGNOFF PASS for rrbuf. Both are over the budget of 30
minutes and 200 core-minutes. Each run but adc's and seq_flow's is one ngspice process on one thread, so the sums of
their times bound their core-minutes from above. The adc bench holds two ngspice runs and the model's block
simulations, and its core-minutes are about twice its time. buf_ac solves each point's operating point twice, once
for each of its two AC analyses, and its runs take about twice the time of a single injection.

Eleven of the 30 model samples stopped their track transient with 'timestep too small' and ran it again with vntol
1e-6 and chgtol 1e-16, which solved each of them. Twelve trim samples ran a deck again under a later solver
setting, and one of them needed the last, the transient operating point alone, for its start.

No run pinned to two cores was made. At 667 core-minutes it would take over five hours on two cores, past CI's 120
minutes, and the adc run at tt, which took 52.2 minutes here against the bench's time-out of 75 minutes, would share
two cores with a third simulation. This stands in signoff/pending as ci_time.
