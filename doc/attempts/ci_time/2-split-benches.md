# CI time: split benches

Changed: the whole-converter run split into adc (calibration and four conversions) and adc_recal (the short reset
and the recalibration), run side by side; the eleven trk level shifters of the DAC drivers made one; gear with KLU
and ngspice's own trtol in the adc decks; the trim bench searching two codes and reading the others through the
multiplexers; buf_ac on 15 CM points.

The CI run of commit c4d7f00 (clean clone, empty HOME, 8 cores) ran the specification's rows in 30.8 minutes. adc
took 14.5 to 17.0 minutes a corner and adc_recal 6.7 to 9.3; the trim samples took 79 to 94 s on average. signoff
started the adc runs only after the trim samples, about 16 minutes into the run. buf_ac stopped at tt (its
operating point failed at three CM points) and spent 18 minutes doing so, and the planted Miller fault at tt
failed the same way; the run was stopped after 52 minutes with those rows in error.
