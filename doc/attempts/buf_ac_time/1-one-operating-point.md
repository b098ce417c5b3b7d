# buf_ac time: one operating point a CM point

Where the time went, measured at tt on the extracted core with a timestamp after each analysis: each of the 15 CM
points solved the whole load twice, once in `op` for the quiescent current and again inside `ac`, since ngspice
sets the circuit up anew for every analysis and starts Newton from zero. Each solve took 2.4 to 9.1 s and about
1000 to 1300 Newton iterations (a direct attempt of 100 iterations that never converges, then dynamic gmin
stepping). The 181 frequencies of an `ac` took about 0.2 s, 3.1 s in all of the changed deck's 77 s. About
80 % of the time is spent loading the matrix, that is, evaluating the 700 or so PSP devices of the track load and
the core.

Changed: the separate `op` is gone. `option keepopinfo` keeps the operating point that `ac` solves as a plot, and
the quiescent currents are read from it. `save` keeps only out, inn, xbuf.b and the two probe currents.

| Corner | Before | After | Largest figure difference |
|---|---|---|---|
| tt | 153 s | 79 s | none (every printed figure identical) |
| slow | 168 s | 86 s | none |
| fast | 112 s | 55 s | none |

Times are the ngspice run of `signoff sim signoff/sar10.toml buf_ac --corner C` on the extracted core, one process
with one thread on the 8-core machine shared with other simulations at a load average of 4 to 8, before and after
the change. Every point takes the same solver path as before, so the figures and the points that need gmin stepping are
unchanged, and bench/bufac.py prints the same lines at each corner. The planted Miller fault was not run again. The
2 minutes are met on this machine. Scaled by the ratio between this machine and the CI run of bbaa2f7 (153 s here
against 4.0 min at tt), a CI run would take about 2.1 / 2.2 / 1.5 min at tt / slow / fast.
