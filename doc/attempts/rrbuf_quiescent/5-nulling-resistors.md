# Output quiescent current: longer output nmos, wider replicas and larger nulling resistors

The third attempt's current held its band but lost the phase margin at fast. Here the nulling resistors grow with
it, to move the LHP zero down onto the lower output pole. MNO is 240/0.9 um, MND1 54/0.9 um and MPD1 72/0.4 um, and
XRZA and XRZB go from 1 x 12 um (about 3 kOhm) to 1 x 16 um and to 1 x 20 um. A last try at 1 x 20 um widened the
replicas to 60/0.9 um and 80/0.4 um (MNO / 4, MPO / 4) to bring the top of the current at fast under 104 uA.

| Figure | Row | tt | slow | fast |
|---|---|---|---|---|
| as built: quiescent current over CM (uA) | about 56..104 | 120..221 | | 133..230 |
| 1 x 16 um: least phase margin (deg) | 55 | | | 55.2 |
| 1 x 20 um: quiescent current over CM (uA) | about 56..104 | 77..104 | 55..80 | 84..108 |
| 1 x 20 um: UGF spread over CM (%) | 20 | 17.4 | **22.5** | 15.6 |
| 1 x 20 um: least phase margin (deg) | 55 | 65.1 | 68.7 | 58.5 |
| 1 x 20 um: least DC gain over 0.1..2.4 V (dB) | 80 | 89.2 | 95.2 | 81.7 |
| 1 x 20 um: small-step overshoot (%) | 20 | 14.7 | 13.4 | 17.1 |
| 1 x 20 um, replicas MNO / 4: quiescent current (uA) | about 56..104 | | | 77..100 |
| 1 x 20 um, replicas MNO / 4: least phase margin (deg) | 55 | | | 57.3 |

The larger resistors bring the phase margin at fast back above the row, but at slow, where rppd is at its highest
and the UGF at its largest, the zero comes down near the UGF and lifts it at the lower transition, to 33.4 MHz at CM
0.7 V against 27.3 MHz at mid-range, a spread of 22.5 % against the row's 20 %. The current also follows the corner.
At slow it runs about 30 % below fast. With MNO / 4.4 it spans 55 uA (slow, CM 0.1 V) to 108 uA (fast, CM 3.3 V), a
ratio of 1.96 against the band's 1.86, so no replica ratio holds the band at every corner. As built, the schematic's
overshoot was 9.3 / 6.7 / 11.5 % at tt / slow / fast (commit b643cd9), and the change nearly doubles it at tt and
slow. Not kept, since it misses the UGF spread at slow, and its phase margin at fast, 58.5 deg on the schematic,
would have about 3 deg left on the extracted core, which lost 2 deg against the schematic as built.

Runs: buf_ac and buf_step decks as `signoff sim signoff/sar10.toml BENCH --corner CORNER --schematic` writes them,
ngspice 45, schematic of commit 8b7b23b with the changes, figures by bench/bufac.py and bench/bufstep.py.
