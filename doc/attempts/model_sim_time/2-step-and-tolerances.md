# Model bench time: step limit, tolerances and integration

| Change | Figure | Run |
|---|---|---|
| largest step 25 ns | 237 s, 9157 time points; figures within 15 uV and 0.1 ns of the 5 ns run | track deck on the tt header, nominal |
| largest step 100 ns | 227 s, 8138 time points; the same | same |
| reltol 1e-3 in place of the header's 1e-4 | 40 % fewer time points over the first 3 us, but the front end's offset moved 30 uV | first 3 us of the track deck, tt |
| trapezoidal integration | 20 % faster over the first 3 us | same |
| trtol 14 | stopped with 'timestep too small' at 15.6 us, trouble with node avdd | four-step deck, tt |

The quiet stretches cost little once the step may grow; the edges of each memory step set the time, and
neither looser tolerances nor trtol are safe for figures of a few microvolts.
