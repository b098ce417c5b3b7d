# Bench run times

Wall time of one run on one core (ngspice with one thread), from the runs named. The plan's CI budget: adc <= 15 min
a corner, trim <= 1 min a sample, buf_ac, buf_step and startup <= 2 min a corner, 30 min in all on 8 cores.

| Bench | Run | Time a run | Against the plan |
|---|---|---|---|
| adc | bench/adc.py at tt, rshunt and default tolerances (sim_wall_s) | 35 min (2118 s) | over (15 min) |
| adc | bench/adc.py at slow, same settings | 37 min (2190 s) | over |
| adc | bench/adc.py at tt, tight abstol/vntol/chgtol, no rshunt | 57 min (3435 s) | over |
| adc | CI run (vntol 1e-5, chgtol 1e-15, rshunt 1e12), tt / slow / fast | 57 / 61 / 51 min (3437 / 3678 / 3062 s), three at once beside the rest of CI | over |
| trim | CI run, one mismatch sample (fe + pair + cmp decks), fast | 84..103 s, mean 97 s | over (1 min) |
| trim | nominal run at tt (signoff sim trim --corner tt --samples 0) | 108 s | over |
| buf_ac | CI run, tt (35 CM points, alter continuation) | about 4 min | over (2 min) |
| buf_step | signoff sim buf_step --corner fast | about 50 s | within |
| startup | signoff sim startup --corner tt / slow | about 4 min | over (2 min) |

The adc run is a 58 us transient of the whole macro (about 1500 MOS devices and 1024 capacitor instances) with the
sequencer in d_cosim. The trim sample's cost is the comparator deck: 36 decisions of about 2 s each.

The whole CI run (commit 87f714c, 8 cores) took 75 minutes, against the plan's 30.
