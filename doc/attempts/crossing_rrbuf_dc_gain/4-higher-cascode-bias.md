# DC loop gain at ff, 125 C, 2.7 V: a higher cascode bias

| Change | Figure | Run |
|---|---|---|
| vbn2 raised, for more Vds across the mirror MN6 | 79.5 dB at the crossing, still below 80 | buf_ac from tb/crossings.toml at ff_hot_2v7 on the schematic with estimated wire loads, the design of commit c4d7f00 with the change |

Not kept. The unchanged design reads 76.0 dB at that crossing on the extracted core (commit 9f927cb), which stands
as the row's best figure among the designs kept.
