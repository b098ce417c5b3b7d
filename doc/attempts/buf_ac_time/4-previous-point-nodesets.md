# buf_ac time: nodesets from the previous point

Before each CM point after the first, the deck reads itself again (`alterparam` and `reset`) with nodesets taken
from the previous point's operating point. The mid-range point, which comes first, and VDD-0.9 V, the first of
the upper range, solve from zero as before. The nodesets are the track state's logic levels with every bit low
(tb/track_nodesets_zero.spice), out, inn, the bus and the bottom plates at the new CM, and 26 nodes of the buffer
core, the bias block and vcm at their values in the previous point. They stand inside `.if (prev == 1)`, so the
points that start from zero see none. Reading the deck again costs about 2.5 s, against 700 to 1130 Newton
iterations of gmin stepping, 6 to 10 s at the present load.

Which nodes are needed was found at tt on the extracted core, with the solution at CM 0.8 V as nodesets for the
operating point at 1.0 V (ngspice on the deck that signoff wrote, `rusage totiter`).

| Nodesets from 0.8 V | Newton iterations at 1.0 V |
|---|---|
| none (present deck) | 705 to 1131 at the six points tried (0.8 to 3.2 V) |
| every node | 15 |
| every node but the DAC's unit nodes | 15 |
| the above less the vmid divider | 15 |
| the above less the drivers' nodes between off devices | 21 |
| the core, bus and logic levels, without bias and vcm | 928 |
| logic levels, bias and vcm, without the core | 900 |
| the core, bus, bias and vcm, without logic levels | 1842 |
| the core, bus, bias, vcm and logic levels (kept) | 15 |

Where Newton from the nodesets fails within its 100 iterations, gmin stepping follows as before. With the points
in rising order, this was one point at tt (0.6 V) and four at slow (0.3, 0.5, 0.7 and 1.3 V), all where the N pair
turns on. Moving the pair sources and the zener with the CM from the previous point made it worse at tt (0.3 V
failed as well), and a limit of 400 iterations (`itl1`) after each reset converged at none of the three slow
points below 1 V that had failed. In falling order, from 0.7 V down to 0.1 V at slow and from 3.2 V down at tt,
Newton converged in 13 to 25 iterations at every point below 3.0 V, where the P pair turns on and it failed. So
the points run from the mid-range point down to 0.1 V, each pair turning off from one point to the next, and then
from zero again (`prev` back to 0) up from VDD-0.9 V. Carrying the 0.1 V point's nodesets up to VDD-0.9 V instead
failed at every corner and cost more than a start from zero (fast: 100.9 s against 81.5 s).

| Run | Before | Rising order | Kept order | Points solved by gmin stepping, rising / kept |
|---|---|---|---|---|
| signoff/sar10.toml, tt | 112.2 s, 97.9 s | 57.9 s | 65.8 s | the first and 0.6 V / 1.6 and 2.4 V |
| signoff/rrbuf.toml, tt | 96.5 s, 95.4 s | 64.6 s | 52.1 s | the first and 0.6 V / 1.6 and 2.4 V |
| signoff/sar10.toml, slow | 157.6 s, 147.1 s | 103.8 s | 69.9 s | the first, 0.3, 0.5, 0.7, 1.3 V / 1.3 and 1.8 V |
| signoff/rrbuf.toml, fast | 89.4 s, 74.9 s | 74.8 s | 81.5 s | the first / 1.8 and 2.7 V |

Times are user CPU of the run, nearly all of it one ngspice process, on the 8-core machine shared with other
simulations. After is `signoff sim CONFIG buf_ac --corner C`. Before is the unchanged deck, first when the load
average was 5 to 8 (`signoff sim` at tt on signoff/sar10.toml, otherwise ngspice on signoff's run deck of the same
corner and configuration with the unchanged deck's text, since the run folder is emptied by the next run), then
again by ngspice at a load average of about 2, as were the kept order's runs. The same deck's time moved by up to
a fifth between the two. At fast, where gmin stepping from zero is cheapest, the 14 readings of the deck take
all that the nodesets save (81.5 s against 74.9 s); at tt and slow the kept order takes 33 to 53 % less.

Every point converges to the same operating point within reltol, so the figures move by the solver's tolerance
only. Largest differences over the 15 points, kept order against the unchanged deck:

| Run | UGF | Phase margin | DC gain | Second stage gain | Quiescent current |
|---|---|---|---|---|---|
| tt, both configurations | 0.032 % | 0.0065 deg | 0.0028 % | below 0.0001 dB | 0.0026 % |
| slow, signoff/sar10.toml | 0.062 % | 0.010 deg | 0.0046 % | 0.0001 dB | 0.0038 % |
| fast, signoff/rrbuf.toml | 0.0012 % | 0.0003 deg | 0.0056 % | 0.0001 dB | 0.0025 % |

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ugf_mid_mhz | 23.4589 | 23.4589 | 25.1544 | 25.1544 | 19.7998 | 19.7998 |
| ugf_dev_pct | 13.068 | 13.0637 | 14.5883 | 14.5788 | 15.6092 | 15.6092 |
| ugf_min_mhz | 20.3933 | 20.3943 | 21.4848 | 21.4872 | 17.2534 | 17.2536 |
| pm_deg | 68.3444 | 68.3379 | 72.728 | 72.726 | 61.3729 | 61.3728 |
| dc_gain_db_min | 86.2348 | 86.2348 | 91.9304 | 91.9313 | 81.0925 | 81.0925 |
| tau_max_ns | 7.80428 | 7.80389 | 7.40779 | 7.40697 | 9.22456 | 9.22445 |
| iq_min_ua | 119.891 | 119.891 | 84.7604 | 84.7604 | 133.326 | 133.326 |
| iq_max_ua | 220.637 | 220.637 | 164.144 | 164.145 | 229.249 | 229.249 |

The tt figures are the same in both configurations, before and after, and the rising order printed the same
figures as the kept one to the digits above but dc_gain_db_min at slow (91.9304). The planted Miller fault was not
run. Not kept: the nodesets need a second copy of the track state's logic levels with the MSB low and about 30
parameters passed by control for each point, and the change saves about 3 of CI's core-minutes, none of them at
fast.
