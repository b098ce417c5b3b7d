# Bench run times

Wall time of one run on one core (ngspice with one thread), from the runs named. The plan's CI budget: adc <= 15 min
a corner, trim <= 1 min a sample, buf_ac, buf_step and startup <= 2 min a corner, 30 min in all on 8 cores.

| Bench | Run | Time a run | Against the plan |
|---|---|---|---|
| adc | bench/adc.py at tt, rshunt and default tolerances (sim_wall_s) | 35 min (2118 s) | over (15 min) |
| adc | bench/adc.py at slow, same settings | 37 min (2190 s) | over |
| adc | bench/adc.py at tt, tight abstol/vntol/chgtol, no rshunt | 57 min (3435 s) | over |
| adc | CI run of 87f714c (vntol 1e-5, chgtol 1e-15, rshunt 1e12), tt / slow / fast | 57 / 61 / 51 min (3437 / 3678 / 3062 s), three at once beside the rest of CI | over |
| adc | CI run of f181907 (supplies through 1 Ohm and 100 pF), tt / slow / fast | 70 / 73 / 63 min (4204 / 4398 / 3775 s), three at once, beside up to three other adc runs for their first 18 min | over |
| trim | CI run of 87f714c, one mismatch sample (fe + pair + cmp decks), fast | 84..103 s, mean 97 s | over (1 min) |
| trim | CI run of f181907, one sample at any corner, with solver retries | 83..459 s, beside up to seven other adc runs (a load of 11 to 15 on 8 cores) | over |
| trim | nominal run at tt (signoff sim trim --corner tt --samples 0) | 108 s | over |
| buf_ac | CI run of f181907 (35 CM points, alter continuation), tt / slow / fast | 9.5 / 18 / 8.8 min, beside seven other adc runs | over (2 min) |
| buf_step | CI run of f181907, tt / slow / fast | 2.2 / 2.2 / 2.0 min, the same | over at tt and slow |
| startup | CI run of f181907, tt / slow / fast | 3.2 / 4.3 / 1.5 min, the same | over at tt and slow |

The adc run is a 58 us transient of the whole macro (about 1500 MOS devices and 1024 capacitor instances) with the
sequencer in d_cosim. The trim sample's cost is the comparator deck: 36 decisions of about 2 s each.

The whole CI run took 75 minutes for commit 87f714c and 103 minutes for commit 1a1c734 (8 cores), against the
plan's 30; the run of f181907 shared the machine with other adc runs for its first 45 minutes and took 115 minutes.
