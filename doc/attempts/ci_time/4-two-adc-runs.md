# CI time: the adc bench in two runs

Changed: the adc bench converts in two ngspice runs side by side, 0.1 V and 1.25 V in one and 2.4 V and the bin
centre near mid-scale in the other, each with its own power-up and calibration. The adc and adc_recal benches run
with trtol 14 in place of 7 (doc/solver-check.md).

`signoff sim signoff/sar10.toml adc` on the schematic took 537 s and 539 s for the two runs at tt, 584 s and
631 s at slow and 500 s and 475 s at fast, against 940 s, 1056 s and 876 s for the one run in the CI run of
b643cd9. Another CI run shared the 8-core machine at a load average of 5 to 6. Every code is the one of that CI
run, and every code error is within 0.012 LSB of it. The CI time of the whole project with this change has not been measured yet.
