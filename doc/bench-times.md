# Bench run times

All times are from the CI run of commit 81d3e05: `.ci/run` on a clean clone with an empty HOME, 8 cores. `make
signoff` runs signoff/sar10.toml and signoff/rrbuf.toml side by side, each with signoff's default of one job a
core. A run's time is from its deck to its last log, so it includes any sharing of the machine. A sine run of the
converter (`make sine`, three simulations) shared the machine for all but the first 11 minutes of the run. rrbuf is
simulated from its extracted core and every other block from its schematic.

| Bench | Runs | Time a run | Plan |
|---|---|---|---|
| adc | 3 corners, two conversion runs and the model's block simulations each | 22.1 / 23.7 / 17.8 min (tt / slow / fast) | 15 min |
| adc_recal | 3 corners | 13.0 / 10.2 / 8.7 min | 15 min |
| trim | 60 samples and 3 nominal runs | 102 / 78 / 115 s a sample on average (58 to 205 s), 66 to 122 s a nominal run | 40 s a sample |
| model | 30 samples and a nominal run at tt | 480 / 242 / 244 s a sample on average (173 to 1180 s), 164 s the nominal run | 1 min a sample |
| buf_ac | 3 corners in sar10, 3 in rrbuf | 1.9 / 2.9 / 2.0 min in sar10 | 2 min |
| buf_step | 3 corners | 1.5 to 1.7 min | 2 min |
| zener_step | 3 corners | 0.7 to 0.9 min | |
| startup | 3 corners | 2.3 / 3.3 / 1.3 min | 2 min |
| seq_flow | one run, two threads | 72 s | |
| seq_tb | one run | 1 s | |
| faults (buf_step, startup, seq_tb, model; lvs) | 8 runs and one match | 132 s for sar10's check, 8 s for rrbuf's | |

The whole run took 58.3 minutes of wall time and 338 core-minutes (20227 s of CPU, /usr/bin/time over .ci/run),
with the verdicts SIGNOFF PASS for sar10 and SIGNOFF PASS for rrbuf. Both are over the budget of 30 minutes and
240 core-minutes, and a 2-core machine would take about 170 minutes against CI's 120. The model bench adds 31
runs of two to four minutes of one core each, and its block simulations run once more in each adc run, so the
machine holds more simulations than cores for most of the run. The adc runs begin 13 minutes in, after the trim
samples, and end 32 to 37 minutes in. The model samples end 47 minutes in. adc_recal, whose row cal_repeat is the
project's and comes after the specification's rows, begins 43 minutes in and ends the rows at 56 minutes. This
stands in signoff/pending as ci_time.
