# Switch time constant: wider bus switches

Changed: every dacdrv's bus switch twice as wide (0.35 um nmos and 1.4 um pmos a unit), alone and together with the
2x tgsw of the first attempt.

| ss, 125 C, 2.7 V | largest (ns) | change over 0.1..2.4 V (ns) | bus node at 1.25 V (ns) |
|---|---|---|---|
| as built | 1.96 | 0.37 | 0.37 |
| bus switches 2x | 1.92 | 0.37 | 0.44 |
| bus switches 2x and tgsw 2x | 1.72 | 0.24 | 0.24 |

The bus switches carry only about 0.25 ns of the 1.96 ns. Doubling them took 0.04 ns off and loaded the bus with
their junction capacitance, so tgsw's share grew from 0.37 to 0.44 ns. Together with a 2x tgsw the figure is 1.72
ns, still above 1.5 ns, for twice the switch capacitance on rrbuf's output and on the bus, at least the first
attempt's 3 deg of phase margin at fast. Not kept.

Run: the deck of the first attempt, schematic of commit 8b7b23b with the changes.
