# Crossings

The specification's corners pair slow process with cold and low supply, and fast process with hot and high supply.
Each block's shortest bench was also run where these cross, and where the passives run against the transistors.
The corners and the rows held there are in `tb/crossings.toml`, and `make crossings` runs them all (it is not part
of CI). The rows are the specification's or the project's where a bench has one, and the plan's design targets for
the block benches.

| Corner | Process | AVDD | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_2v7 | ss | 2.7 V | -40 C | wcs (the slow corner itself) |
| ff_hot_2v7 | ff | 2.7 V | 125 C | bcs |
| ss_hot_2v7 | ss | 2.7 V | 125 C | wcs |
| ff_cold_3v6 | ff | 3.6 V | -40 C | bcs |
| ss_passives_bcs | ss | 2.7 V | -40 C | bcs |
| ff_passives_wcs | ff | 3.6 V | 125 C | wcs |

## Results

The buf_ac rows are from rrbuf's extracted core, with the loop gain by double injection through inmux. The first
four columns are signoff/rrbuf.toml's runs at the same process, supply and temperature in the CI run of 763b676, and
the two passive columns are from `signoff sim tb/crossings.toml buf_ac` on the same commit. The other rows are from
the schematic, run by `signoff sim tb/crossings.toml` on the benches named at commit c4d7f00, before the core was
drawn. Missed figures are in bold and stand in signoff/pending.

| Figure | Target | ss_cold_2v7 | ff_hot_2v7 | ss_hot_2v7 | ff_cold_3v6 | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| lvlup, slower edge at the corner's AVDD (ns) | 10 | 1.79 | 1.46 | 2.08 | 0.71 | 1.79 | 1.04 |
| lvlup, slower edge at AVDD 3.6 V (ns) | 10 | 1.89 | 1.36 | 2.09 | 0.71 | 1.89 | 1.04 |
| inmux, largest Ron (kOhm) | 2 | 0.97 | 0.93 | 1.38 | 0.35 | 0.97 | 0.62 |
| inmux, gap on the cal rise / fall (ns) | > 0 | 0.24 / 0.37 | 0.38 / 0.53 | 0.45 / 0.67 | 0.15 / 0.20 | 0.24 / 0.37 | 0.30 / 0.39 |
| topsw, injection difference 0.1 V to 2.4 V (LSB) | | 0.002 | -0.042 | -0.015 | 0.028 | | |
| Sampling and bus switches, largest tau (ns) | 1.5 | 1.27 | 1.15 | **1.96** | 0.35 | 1.07 | 0.74 |
| The same, change over 0.1..2.4 V (ns) | 0.4 | 0.33 | 0.19 | 0.37 | 0.05 | 0.29 | 0.10 |
| The same with vcm's output, largest tau (ns) | | 6.13 | 6.06 | 6.35 | 5.60 | 6.08 | 5.96 |
| dacdrv MSB, tau to vref / avss / bus (ns) | 1 | 0.87 / 0.56 / 0.37 | 0.67 / 0.69 / 0.35 | **1.13** / 0.97 / 0.47 | 0.64 / 0.33 / 0.23 | 0.73 / 0.47 / 0.31 | 1.00 / 0.66 / 0.33 |
| dacdrv, least break-before-make gap, MSB / LSB (ns) | > 0 | 0.33 / 0.11 | 0.30 / 0.08 | 0.43 / 0.13 | 0.19 / 0.05 | 0.33 / 0.11 | 0.25 / 0.06 |
| startup, settle time (us) | 10 | 5.87 | 3.83 | 6.08 | 3.69 | 3.70 | 6.08 |
| startup, vcm less vmid (mV) | -200..50 | -84 | -171 | -171 | -67 | -85 | -154 |
| startup, AVDD current in reset (uA) | 200..740 | 348 | 385 | 357 | 461 | 349 | 430 |
| trim, offset without mismatch (mV) | +-3 | 0.62 | 0.92 | 0.68 | 2.47 | 0.70 | 1.91 |
| trim, largest step (mV) | 2.44 | 1.46 | 1.36 | 1.34 | 1.51 | 1.49 | 1.36 |
| buf_ac, UGF spread (%) | 20 | 11.2 | 15.3 | 8.5 | 8.8 | 13.7 | 16.0 |
| buf_ac, least UGF (MHz) | | 19.9 | 15.0 | 12.7 | 25.1 | 22.3 | 13.2 |
| buf_ac, least phase margin (deg) | 55 | 77.2 | 61.1 | 71.4 | 69.2 | 65.4 | 75.4 |
| buf_ac, least DC loop gain over 0.1..2.4 V (dB) | 80 | 94.8 | **76.8** | 82.1 | 95.2 | 94.8 | 82.5 |

The topsw runs at the two passive corners did not finish before the results were taken and are not given.

## Misses

The buffer's DC loop gain at ff, 125 C, 2.7 V is lowest at CM 0.1 V, where the output nmos is in triode and the
first stage's output resistance is set by its mirror. At 76.8 dB the follower's gain error over the 1.15 V from
mid-scale to the end of the range is 0.2 mV. A mend that met it cost the fast corner's phase margin and overshoot,
and was not kept.

The dacdrv line is from before the driver's vref pmos grew from 0.0625 to 0.078 um a unit. Since then
`signoff sim tb/crossings.toml blk_dacdrv --corner ss_hot_2v7` reads 0.911 ns to vref at that crossing, and
0.688 / 0.697 / 0.675 ns at tt / slow / fast; the other crossings were not run again.

At ss, 125 C, 2.7 V the switches are slower than the plan's time constants, while the change over the input
range, which is what makes distortion, still meets its 0.4 ns. The bit cycle gives the DAC 100 ns to settle, which
is about 90 time constants of the slowest driver.
