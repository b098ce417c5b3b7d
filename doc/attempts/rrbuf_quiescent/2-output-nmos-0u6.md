# Output quiescent current: output nmos at 0.6 um

Changed: MNO 160/0.6 um and MND1 20/0.6 um (the same W/L and 1:8 ratio), a smaller step than the first attempt's 0.9
um, for a smaller gate on node b.

| CM (V) | 0.1 | 0.5 | 1.0 | 1.6 | 2.4 | 2.7 | 3.0 | 3.2 |
|---|---|---|---|---|---|---|---|---|
| as built, tt (uA) | 120 | 134 | 146 | 160 | 181 | 202 | 221 | 221 |
| MNO 160/0.6 um, tt (uA) | 124 | 136 | 144 | 151 | 162 | 177 | 189 | 187 |

The rise over CM is 1.52x, between the built 0.45 um and the first attempt's 0.9 um, and the level is as high as
before. Not kept.

Run: as in the first attempt, tt, schematic of commit 8b7b23b with the change.
