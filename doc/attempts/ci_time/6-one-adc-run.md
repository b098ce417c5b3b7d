# CI time: the adc bench in one run a corner

Changed: the adc bench converted 0.1 V, 1.25 V, 2.4 V and the bin centre near mid-scale in one ngspice run after
one power-up and calibration, and went on to the short-reset recalibration in the same run, in place of two runs
side by side that each power up and calibrate. This saves one supply ramp and calibration a corner, about 180 s of
one core at tt.

| Run | Result |
|---|---|
| `signoff sim signoff/sar10.toml adc --corner tt` on the changed bench (schematic, rrbuf's extracted core), with three other simulations on the 8-core machine | stopped by signoff's time-out of 45 minutes, the run's ngspice at 44 minutes of CPU; no figure |

The one run holds the bench's four conversions, the recalibration's partial conversion and two calibrations, so it
lasts as long as both former runs together less one ramp and calibration. Its wall time is the whole bench's, where
the two runs side by side take the longer run's, and under load it passed the time-out that a run of the bench
must meet. The bench keeps its two runs. The bin centres near each end went to `make adc-centres`, a run of its
own outside CI.
