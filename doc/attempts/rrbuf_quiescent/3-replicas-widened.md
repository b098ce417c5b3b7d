# Output quiescent current: longer output nmos with wider replicas

Changed: the first attempt's MNO 240/0.9 um with MND1 30/0.9 um, and both replicas widened by 1.8x to bring the
level down to the design's 80 uA, MND1 54/0.9 um (MNO / 4.4) and MPD1 72/0.4 um (MPO / 4.4).

| Figure | Row | tt | fast |
|---|---|---|---|
| quiescent current over CM (uA) | about 56..104 | 77..104 | 84..108 |
| UGF spread over CM (%) | 20 | | 13.8 |
| least phase margin (deg) | 55 | | **51.2** at CM 3.2 V |
| least DC gain over 0.1..2.4 V (dB) | 80 | | 81.7 |
| small-step overshoot (%) | 20 | | **22.6** at VDD-0.2 V |
| UGF at CM 0.1 V (MHz) | | | 15.8 |

On the schematic at fast, as built, the least phase margin is 63.4 deg (CM 3.3 V) and the overshoot 11.5 % (at
commit b643cd9). The current is now nearly flat over CM and within the band, but the output devices'
transconductance falls with it. As built they ran at 133 to 230 uA at fast, and the output pole that the 1.1 pF
Miller capacitors and 3 kOhm nulling resistors were placed against moved down with the lower current and the
fourfold gate of MNO on node b. The phase margin is lowest where the N pair works alone near the upper transition
(CM 3.1 to 3.3 V), where the UGF peaks at 19.6 MHz. Not kept, since it misses buf_phase_margin and
buf_step_overshoot at fast.

Runs: buf_ac and buf_step decks as `signoff sim signoff/sar10.toml BENCH --corner fast --schematic` writes them,
ngspice 45, schematic of commit 8b7b23b with the change, figures by bench/bufac.py and bench/bufstep.py. The tt
current is from buf_ac's operating points alone (the first attempt's deck).
