# DC loop gain at ff, 125 C, 2.7 V: a larger summing mirror

| Change | Figure | Run |
|---|---|---|
| mirror MN5/MN6 at 128/2 um, for more gm/gds | 79.3 dB at the crossing, still below 80, and the phase margin at the crossing fell to 48.6 deg from the mirror's pole | buf_ac from tb/crossings.toml at ff_hot_2v7 on the schematic with estimated wire loads, the design of commit c4d7f00 with the change |

Not kept.
