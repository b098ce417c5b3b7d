# Output quiescent current: a longer output nmos

The figure is buf_ac's quiescent current of the output devices at each of its 15 CM points (iq_ua), against 80 uA
designed and a band of about +-30 % (56 to 104 uA). On the schematic at tt, as built, it is 120 uA at CM 0.1 V, 146
uA at 1.0 V, 181 uA at 2.4 V and 221 uA at 3.2 V.

Changed: the output nmos MNO from 120/0.45 um to 240/0.9 um, and its replica MND1 from 15/0.45 um to 30/0.9 um, the
same W/L and the same 1:8 ratio, so that the DIBL of the 0.45 um device no longer adds current where the output sits
high.

| CM (V) | 0.1 | 0.5 | 1.0 | 1.6 | 2.4 | 2.7 | 3.0 | 3.2 |
|---|---|---|---|---|---|---|---|---|
| as built, tt (uA) | 120 | 134 | 146 | 160 | 181 | 202 | 221 | 221 |
| MNO 240/0.9 um, tt (uA) | 125 | 135 | 140 | 143 | 147 | 157 | 166 | 162 |

The rise over CM fell from 1.84x to 1.33x, so the nmos's DIBL is most of it. The current stays 1.6 to 2.1 times the
designed 80 uA. The likely cause is that the replica stacks do not reproduce the devices they copy at rest: the
control's devices MABN and MABP (0.5 um) have nodes a and b, about avdd less both output gate drives apart, across
them while their replicas MND2 and MPD2 are diodes, and the 0.4 um output pmos sees most of the supply at low CM
while its replica MPD1 is a diode. Not kept alone, since the level misses the band.

Run: buf_ac's operating point at each CM point without the AC analysis (the deck that `signoff sim
signoff/sar10.toml buf_ac --corner tt --schematic` writes, cut after the quiescent current), ngspice 45, tt,
schematic of commit 8b7b23b with the change. The full deck on the unchanged schematic gives the as-built row.
