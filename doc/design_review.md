# Review table

One line for each finding of the plan's review (R1 to R9 in the plan's design review), with the test or run that
answers it and its figure, or what is not built yet; then the cases of the plan's second review. Figures come from
the schematic (every block on transistors with estimated wire loads); no block is drawn yet. Runs: CI is `signoff run
signoff/sar10.toml` from `.ci/run` on a clean clone of commit f181907 (2026-12-25), trim with 20 fixed-seed mismatch
samples at each corner.

| # | Finding | Answered by | Figure (schematic) | State |
|---|---|---|---|---|
| R1 | Tracking delay that changes with level | buf_ac prints tau_ns and ugf_mhz at each CM; the model's delay term and the sine make target are not built | buf_ac, CI run: tau 5.88..7.69 / 5.50..7.29 / 6.75..9.26 ns over 0.1..VDD-0.1 V at tt / slow / fast (UGF 20.7..27.1 MHz at tt); tb/blk_track.spice: switches' tau change 0.33 ns at slow (<= 0.4 ns) | block figures shown; model and make target not built (pending) |
| R2 | Output range to VDD-0.1 V and second-stage gain at both ends | buf_ac: ugf_dev_pct, pm_deg, a2_low_db, a2_high_db at every corner | CI run, tt / slow / fast: ugf_dev 14.3 / 14.7 / 18.0% (limit 20), pm 72.2 / 76.6 / 64.6 deg (limit 55), a2 at 0.1 / VDD-0.1 V 20.6 / 21.0, 25.7 / 24.9, 15.5 / 17.5 dB (plan 20); DC loop gain over 0.1..2.4 V at least 89.3 / 95.3 / 69.3 dB (plan 80, missed at fast at 0.1 V) | rows met; second-stage gain and DC gain at 0.1 V below the plan at fast |
| R3 | Trim numbers must fit | trim: offset_over_range, step_mv, offset_mv at every corner, 20 samples | CI, 20 samples at each corner: offset_over_range sigma 0.145 / 0.136 / 0.174 (limit 0.25); largest step 1.417 / 1.478 / 1.358 mV, least 1.275 mV (window 1.2..1.6 mV, carry included); offset sigma 3.03 / 2.89 / 3.46 mV (plan 2.6) | met; offset sigma above the plan's 2.6 mV |
| R4 | Pair-region offset step below its own sigma | trim prints pair_offset_p_mv and pair_offset_n_mv per sample; the model's worst-of-10 SNDR is not built | CI, 20 samples at each corner: pair offset sigma P 1.88 / 1.79 / 1.93 mV, N 1.52 / 1.47 / 1.58 mV (tt / slow / fast; target 0.7 mV) | pair sigma above the 0.7 mV target; model not built (pending) |
| R5 | Controls without level shifters | every control passes an lvlup in the block it drives (analog/*.spice); adc converting at every corner | CI: largest code error 0.54 / 0.54 / 0.67 LSB (tt / slow / fast) over seven conversions each, calibration 48 cycles, AVDD 0.42 mA at tt | met |
| R6 | Sign-off cost | bench times in doc/bench-times.md | adc 51..61 min a corner in the CI run of 87f714c and 63..73 min in that of f181907 (plan 15); a trim sample 84..103 s in the CI run of 87f714c (plan 60 s); CI 75 / 103 / 115 min on 8 cores for 87f714c / 1a1c734 / f181907, the last sharing the machine for its first 45 min (plan 30) | over the plan's budget (pending: ci_time) |
| R7 | Bench loads left out the buffer's far side | tb/trackload.spice (tgsw, eleven dacdrv bus switches, cdac, topsw, vcm, bias) in buf_ac, buf_step and trim; buf_step prints vcm's overshoot | buf_step, CI run: vcm_overshoot_pct 0 at every corner (kick +292 / -83 mV at tt after the 0.1 to 2.4 V step); overshoot_pct 4.0 / 0.5 / 9.7% (tt / slow / fast, limit 20) | met |
| R8 | Reset release not tied to analog start-up | startup: supplies ramp from 0 in 10 us with reset held; settled = vmid, vcm, buffer out within 0.25 mV, bias within 1% | settle_us 4.77 / 5.87 / 3.83 (tt / slow / fast; limit 10) | met |
| R9 | Smaller slips: bridge levels, valid, reset state | adc bench: bridges from {dvdd} with one threshold at dvdd/2; valid every conversion (seven valid pulses, each read); reset state track, cal = 1, trim = 10000, ck low (rtl/sar_seq.sv, startup bench drives it) | cal_cycles 48 at every corner that ran (limit 64) | met in the adc bench; seq_tb not built (pending) |

## Second review of the plan

| Case | What held | Answered by | State |
|---|---|---|---|
| 1. A short reset while running calibrates on a disturbed vmid | The plan let inmux overlap its two paths on a cal edge and sampled vmid soon after release; the adc bench started from an operating point with cal high and never switched inmux | inmux is break-before-make (tb/blk_inmux.spice: gaps 0.23 / 0.37 ns at slow on the cal rise / fall, -15 fC into vin, gate charge only); the sequencer tracks vmid for 40 cycles after release before sampling it (cal_done 48 cycles after release, row 64); the adc bench cuts a 2.4 V conversion with a one-cycle reset and calibrates again: the project's row cal_repeat holds the second trim code within one code of the first | fixed: cal_repeat 0 codes at tt, slow and fast (CI) |
| 2. The SNDR row omits vcm recovery, and the transistor check picks points with no kick | Not checked: the model is not built yet | the sampled error against input change (up to 2.5 V both ways, trackload, every corner) fed to the model, and successive conversions at the sine's peaks in the tracking-delay make target, are listed in signoff/pending (vcm_memory, tracking_delay_target); buf_step prints vcm's kick and overshoot after a 0.1 to VDD-0.1 V step | not built yet, listed |
| 3. trim_coverage ignores the mean offset | A mean offset near the trim range would pass trim_coverage | the project's row trim_offset_nominal: the trim bench's nominal run (no mismatch) at each corner holds offset_mv within +-3 mV | fixed (project row): 1.43 / 0.63 / 2.11 mV at tt / slow / fast (CI) |
