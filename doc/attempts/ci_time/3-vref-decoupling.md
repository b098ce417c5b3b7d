# CI time: buf_ac's operating point

Changed: buf_ac carries the macro's vref decoupling, so that its operating point solves at every CM point at tt,
with and without the planted fault.

The CI run of commit b643cd9 (clean clone, empty HOME, 8 cores) took 33.4 minutes and 188 core-minutes, with the
verdict SIGNOFF OPEN. The specification's rows took 1750 s and the faults 253 s. The adc runs began about 16
minutes in, after the trim samples, and took 15 to 17 minutes.
