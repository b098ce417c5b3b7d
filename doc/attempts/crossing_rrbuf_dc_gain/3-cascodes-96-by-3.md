# DC loop gain at ff, 125 C, 2.7 V: cascodes 96/3 um

| Change | Figure | Run |
|---|---|---|
| cascodes XMN7/XMN8 96/3 um | 82.1 dB at the crossing, but a phase margin of 53.4 deg there | buf_ac from tb/crossings.toml at ff_hot_2v7 on the schematic with estimated wire loads, the design of commit c4d7f00 with the change |

Not kept.
