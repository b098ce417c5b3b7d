# Switch time constant: the top-plate switch

The sampled charge leaves the array's top plates through topsw into vcm, so topsw's resistance is in series with
tgsw and the bus switches. Scaling topsw's nmos shows its share.

| topsw main / dummy (um) | largest at ss, 125 C, 2.7 V (ns) | change over 0.1..2.4 V (ns) |
|---|---|---|
| 40 / 20, as built | 1.96 | 0.37 |
| 80 / 40 | 1.29 | 0.38 |
| 160 / 80 | 0.96 | 0.38 |

topsw's 40 um nmos carries about 1.34 ns of the 1.96 ns (about 200 Ohm into 6.5 pF at 125 C), tgsw about 0.37 ns and
the bus switches about 0.25 ns. Twice topsw's width meets the plan's 1.5 ns with 0.21 ns to spare and leaves the
change over the input range where it was, since topsw sits at vcm whatever the input. tgsw and the bus switches
alone would have to lose about three quarters of their resistance, four times their capacitance on rrbuf's output.

The cost of a wider topsw is twice its channel and overlap charge on the top plate at the sampling instant (its
half-size dummy scales with it, and calibration removes what does not depend on the input) and more junction
capacitance on the top plate, which divides the comparator's input slightly more. This is the change that would
close the row. It is not made, since blk_topsw's injection difference and the trim bench have not been run with it.

Run: the deck of the first attempt, schematic of commit 8b7b23b with topsw's two devices changed.
