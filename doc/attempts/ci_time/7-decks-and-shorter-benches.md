# CI time: plain decks, the track state's operating point and the recalibration inside the adc bench

Changed since the CI run of 81d3e05: the trim and model benches start the track load from the track state's
nodesets and a small operating point in place of a 10 us transient operating point
(doc/attempts/trim_sample_time/4-start-from-the-track-state.md, doc/attempts/model_sim_time/5-operating-point.md).
The comparator deck finds 11111 in three decisions and sweeps its states in Gray code
(doc/attempts/trim_sample_time/5-comparator-deck.md). The adc bench's first run goes on to the short-reset
recalibration after its conversions, in place of the adc_recal bench's three runs of their own. The decks moved to
tb/ with one runner, which changed no figure.

| Run | Wall time | Core-minutes | Verdict |
|---|---|---|---|
| CI run of 81d3e05 (before; a sine run beside CI for 47 min) | 58.3 min | 338 | SIGNOFF PASS for both |
| CI run of d4f4235 (the trim search's first code over 3 mV a side) | 57.0 min | 416 | sar10 SIGNOFF FAIL: four trim and two model samples at fast found no threshold at 10000 |
| CI run of 7e8fdb4 (6 mV a side again) | 64.3 min | 475 | SIGNOFF PASS for both |

Both runs of this attempt were alone on the 8-core machine. The budget is not met, and the core-minutes rose. The
runs' times in the CI run of 7e8fdb4 (doc/bench-times.md) are longer than in that of 81d3e05 for every bench,
those that did not change as well: buf_step took 136 to 159 s against 1.5 to 1.7 min, and zener_step 62 to 67 s
against 0.7 to 0.9 min. The model samples ran 13 track transients again after 'timestep too small' at a control edge.
The adc bench's first run, which now holds the recalibration, took 31 to 41 minutes against signoff's time-out of
45 minutes.
