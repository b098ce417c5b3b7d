# Review table

One line for each finding of the plan's review (R1 to R9 in the plan's design review), with the test or run that
answers it and its figure, or what is not built yet; then the cases of the plan's second review. Figures come from
the schematic (every block on transistors with estimated wire loads); no block is drawn yet. Runs are named by
their command; `signoff run` is the whole sign-off of signoff/sar10.toml, whose tables are in
build/signoff/sar10/ after each run.

| # | Finding | Answered by | Figure (schematic) | State |
|---|---|---|---|---|
REVIEW_ROWS

## Second review of the plan

| Case | What held | Answered by | State |
|---|---|---|---|
| 1. A short reset while running calibrates on a disturbed vmid | The plan let inmux overlap its two paths on a cal edge and sampled vmid soon after release; the adc bench started from an operating point with cal high and never switched inmux | inmux is break-before-make (tb/blk_inmux.spice: gaps 0.23 / 0.37 ns at slow on the cal rise / fall, -15 fC into vin, gate charge only); the sequencer tracks vmid for 40 cycles after release before sampling it (cal_done 48 cycles after release, row 64); the adc bench cuts a 2.4 V conversion with a one-cycle reset and calibrates again: the project's row cal_repeat holds the second trim code within one code of the first | CAL_REPEAT |
| 2. The SNDR row omits vcm recovery, and the transistor check picks points with no kick | Not checked: the model is not built yet | the sampled error against input change (up to 2.5 V both ways, trackload, every corner) fed to the model, and successive conversions at the sine's peaks in the tracking-delay make target, are listed in signoff/pending (vcm_memory, tracking_delay_target); buf_step prints vcm's kick and overshoot after a 0.1 to VDD-0.1 V step | not built yet, listed |
| 3. trim_coverage ignores the mean offset | A mean offset near the trim range would pass trim_coverage | the project's row trim_offset_nominal: the trim bench's nominal run (no mismatch) at each corner holds offset_mv within +-3 mV | TRIM_NOMINAL |
