# Output quiescent current: the level against the phase margin

With MNO at 240/0.9 um (first attempt), the replicas' width sets the level of the quiescent current, and the phase
margin at fast follows it. Three ratios at fast, with MND1 at 0.9 um and MPD1 at 0.4 um:

| MND1 / MPD1 (um) | ratio to MNO / MPO | quiescent current over CM (uA) | least phase margin (deg) | UGF at CM 0.1 V (MHz) |
|---|---|---|---|---|
| as built (MNO 120/0.45 um, MND1 15/0.45 um, MPD1 40/0.4 um) | 1:8 | 133..230 | 63.4 | 17.6 |
| 30 / 40 | 1:8 | 136..175 | 56.7 | 15.3 |
| 45 / 60 | 1:5.3 | 98..126 | 53.2 | 15.7 |
| 54 / 72 | 1:4.4 | 84..108 | 51.2 | 15.8 |

Each variant's least phase margin is at CM 3.2 V (as built, 3.3 V), where the N pair works alone and the UGF peaks.
The longer MNO alone, at the old current, costs about 7 degrees (its gate on node b is four times larger), and
bringing the current down to the design's 80 uA costs about 5 more, as the output devices' transconductance falls
with it. Only the 1:8 ratio meets the 55 deg row, and it leaves the current at 1.7 to 2.2 times 80 uA. None kept.

Runs: buf_ac decks as `signoff sim signoff/sar10.toml buf_ac --corner fast --schematic` writes them, ngspice 45,
schematic of commit 8b7b23b with the changes, figures by bench/bufac.py. The as-built row is the same deck on the
unchanged schematic.
