# Bench run times

All times are from the CI run of commit bbaa2f7: `.ci/run` on a clean clone with an empty HOME, 8 cores. `make
signoff` runs signoff/sar10.toml and signoff/rrbuf.toml side by side, each with signoff's default of one job a
core. A run's time is from its deck to its last log, so it includes any sharing of the machine. rrbuf is simulated
from its extracted core and every other block from its schematic.

| Bench | Runs | Time a run | Core-minutes | Plan |
|---|---|---|---|---|
| adc | 3 corners, two simulations each | 14.0 / 13.9 / 12.6 min (tt / slow / fast) | 81 | 15 min |
| adc_recal | 3 corners | 13.7 / 11.7 / 10.1 min | 36 | 15 min |
| trim | 60 samples and 3 nominal runs | 93 / 73 / 78 s a sample on average, 78 to 85 s a nominal run | 85 | 40 s a sample |
| buf_ac | 3 corners in sar10, 3 in rrbuf | 4.0 / 4.2 / 3.0 min in sar10, 3.7 / 4.3 / 3.0 min in rrbuf | 23 | 2 min |
| buf_step | 3 corners | 1.5 min | 4.5 | 2 min |
| zener_step | 3 corners | 0.9 to 1.1 min | 3 | |
| startup | 3 corners | 1.9 / 2.8 / 1.1 min | 6 | 2 min |
| faults (buf_ac, startup; lvs) | 6 runs and one match | 250 s for sar10's check, 6 s for rrbuf's | 16 | |

A bench's core-minutes add up its runs' times, which count the sharing of the machine, so their sum exceeds the
CPU time measured for the whole run.

The whole run took 31.5 minutes of wall time and 217 core-minutes (13050 s of CPU, /usr/bin/time over .ci/run),
with the verdicts SIGNOFF OPEN for sar10 and SIGNOFF PASS for rrbuf. The core-minutes are inside the budget of 240,
so a 2-core machine finishes in about 110 minutes. The wall time is 1.5 minutes over the 30-minute aim: the adc and
adc_recal runs begin only once the trim samples are done, 12 minutes into the run, and take 10 to 14 minutes with
more simulations than cores. The faults follow the rows and take 4.2 minutes. This stands in signoff/pending.
