# Bench run times

All times are from the CI run of commit b643cd9: `.ci/run` on a clean clone with an empty HOME, 8 cores, `signoff
run` with its default of one job a core. A run's time is from its deck to its last log, so it includes any sharing
of the machine. The schematic is simulated throughout.

| Bench | Runs | Time a run | Core-minutes | Plan |
|---|---|---|---|---|
| adc | 3 corners | 15.7 / 17.6 / 14.6 min (tt / slow / fast) | 48 | 15 min |
| adc_recal | 3 corners | 9.7 / 8.7 / 6.8 min | 25 | 15 min |
| trim | 60 samples and 3 nominal runs | 79 to 94 s on average at each corner | 89 | 40 s a sample |
| buf_ac | 3 corners | 3.5 / 4.6 / 2.0 min | 10 | 2 min |
| buf_step | 3 corners | 1 min | 3 | 2 min |
| zener_step | 3 corners | 0.5 min | 1.5 | |
| startup | 3 corners | 0.7 to 2.1 min | 4.3 | 2 min |
| faults (buf_ac, startup) | 6 runs | 253 s for the check | 12 | |

The whole run took 33.4 minutes of wall time and 188 core-minutes (11265 s of CPU, /usr/bin/time over .ci/run).
The core-minutes are inside the budget of 240, so a 2-core machine finishes in about 95 minutes. The wall time is
3.4 minutes over the 30-minute aim: signoff starts the adc runs only once the trim samples are under way, about 16
minutes into the run, and an adc run takes 15 to 18 minutes. This stands in signoff/pending.
