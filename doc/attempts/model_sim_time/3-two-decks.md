# Model bench time: two transients side by side

The memory steps were split over two transients that run side by side, each solving its own operating point:
the calibration sample, the ramp and three steps in one, four steps in the other. The largest step is 50 ns,
the bits are no longer cleared during track (they do not reach the bottom plates there, and each edge costs
time points), and a PWL breakpoint lies at every read. The comparator deck follows the first transient and the
buffer, array and noise decks follow the second.

| Change | Figure | Run |
|---|---|---|
| two transients, KLU | 120 s at tt (transients 95 and 93 s, comparator 25 s); 132 s at slow, 115 s at fast | `signoff sim signoff/sar10.toml model --corner tt --samples 0 -j 1` and the same at slow and fast |
| the same with two mismatch samples at tt | both samples stopped in the first transient under KLU ('timestep too small' at avdd, one at a track start and one in the operating point) and were solved by the second solver setting: 260 and 242 s | `signoff sim signoff/sar10.toml model --corner tt --samples 2 -j 1` |
| Sparse, as in bench/trim.py | 150 / 140 s at tt / slow (transients 115 and 143 s, 112 and 112 s); 212 s at fast, where the first transient stopped at trk's fall in the calibration sample and was run again under the tight tolerances; two mismatch samples at tt 345 and 186 s, the first run again after a stop at 11.8 us | `signoff sim signoff/sar10.toml model --corner C --samples 0 -j 1` at each corner, then `--corner tt --samples 2` |
| the tight tolerances (vntol 1e-5, chgtol 1e-15) first | every run solved at once, but 261 / 216 / 183 s at tt / slow / fast | the same commands |

The minute is not met. Each memory step's sample and track start cost 800 to 1000 time points of the whole
track load, and the plan's seven steps with three long-track references and the ramp come to about 8000 points
at 25 to 30 ms each, split over the two runs. The default tolerances stay first, as in bench/trim.py: a run
that stops costs a second run, but the tight tolerances cost more on every run.
