# DC loop gain at ff, 125 C, 2.7 V: longer bottom cascodes and a higher zener reference

The least DC loop gain over CM 0.1..2.4 V was 76.0 dB at CM 0.1 V at the crossing ff_hot_2v7, against the
project's 80 dB. At 0.1 V the output nmos is in triode, so the second stage gives 17 dB, and the first stage's
output resistance is set by the mirror MN6 under a 1 um cascode with gm/gds 49.

| Change | Figure | Run |
|---|---|---|
| cascodes XMN7/XMN8 80/2.5 um, zener reference 2.0 uA | 81.3 dB at the crossing, UGF spread 18.6 % at ff_passives_wcs; but the least phase margin at the specification's fast corner fell from 63.4 to 57.3 deg and buf_step's overshoot at fast rose from 11.5 to 18.4 % | buf_ac and buf_step from tb/crossings.toml and signoff/sar10.toml on the schematic with estimated wire loads, the design of commit c4d7f00 with the change |

The crossing was met, but at the cost of the margin on two rows at the specification's own corners before the core
was drawn and extracted, which costs phase margin of its own. Not kept.
