# CI time: the adc bench in two runs

Changed: the adc bench converts in two ngspice runs side by side, 0.1 V and 1.25 V in one and 2.4 V and the bin
centre near mid-scale in the other, each with its own power-up and calibration. The adc and adc_recal benches run
with trtol 14 in place of 7 (doc/solver-check.md).

`signoff sim signoff/sar10.toml adc` on the schematic took 537 s and 539 s for the two runs at tt, 584 s and
631 s at slow and 500 s and 475 s at fast, against 940 s, 1056 s and 876 s for the one run in the CI run of
b643cd9. Another CI run shared the 8-core machine at a load average of 5 to 6. Every code is the one of that CI
run, and every code error is within 0.012 LSB of it.

With this change, rrbuf's extracted core and `make signoff` running signoff/rrbuf.toml beside signoff/sar10.toml,
the CI run of commit bbaa2f7 (clean clone, empty HOME, 8 cores) took 31.5 minutes and 217 core-minutes, with the
verdicts SIGNOFF OPEN (sar10) and SIGNOFF PASS (rrbuf). The adc runs began 12 minutes in, after the trim samples,
and took 12.6 to 14.0 minutes beside adc_recal's 10.1 to 13.7 minutes, the machine holding more simulations than
cores. The specification's rows took 1626 s and the faults 250 s.
