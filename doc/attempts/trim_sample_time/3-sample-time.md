# Trim sample time after the changes

With one dc sweep for the 64 multiplexer reads, two searched codes (15 cycles in all), the front end sampled
10 ns after its operating point, and supplies through 1 Ohm and 100 pF, a trim sample took 56..158 s, mean 74 /
72 / 80 s at tt / slow / fast (`signoff sim signoff/sar10.toml trim --samples 20 -j 2`, commit 42b3ac6, two
samples at a time beside other simulations on the 8 cores). The front end took 12..58 s: about 15 s where
gmin stepping leaves a state that the transient operating point solves at once, about 50 s where it does not.
The comparator deck took 40..67 s. Seven of 60 samples needed the second solver setting (five front ends,
two comparator decks), none the third.

The 40 s budget is not met: the front end's operating point and about 2.5 s a comparator decision are the
floor with the present solver settings.
