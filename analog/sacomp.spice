* sacomp: StrongARM comparator with NAND SR latch and its 5-bit offset trim (trimdac), on sg13_hv devices.
* ck = 1 evaluates, ck = 0 precharges the four internal nodes to AVDD; the SR latch holds q while ck is low.
* q = 1 when inp - inn is above the threshold; the threshold rises with the trim code t4..t0 (10000 = middle).
* Trim: an auxiliary input pair (half the main width, same L) on the same drains and tail, its gates at
* va/vb from trimdac, shifts the threshold by (Waux/Wmain) * (vb - va).
* ck and t4..t0 enter at DVDD level, each through an lvlup; q is at AVDD level (lvldn takes it to DVDD).
* ib is not connected: the comparator is dynamic and the trim string runs from inn (vcm), so no bias is used.
.subckt sacomp inp inn ck t4 t3 t2 t1 t0 q ib dvdd avdd avss
* ---- level shifters (lvlup: in out outb dvdd avdd avss)
XLCK ck cka ckab dvdd avdd avss lvlup
XL4 t4 s4 s4b dvdd avdd avss lvlup
XL3 t3 s3 s3b dvdd avdd avss lvlup
XL2 t2 s2 s2b dvdd avdd avss lvlup
XL1 t1 s1 s1b dvdd avdd avss lvlup
XL0 t0 s0 s0b dvdd avdd avss lvlup
* ---- trim string and tap muxes
XTD inn va vb s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trimdac
* ---- StrongARM
* tail switch: the evaluation current; 10 um keeps the tail node near avss early in evaluation (gm of the pair)
XMT tail cka avss avss sg13_hv_nmos w=10u l=0.45u ng=2
* main input pair: 20 x 2 um = 40 um2 each (delvto 7 mV/sqrt(40) = 1.1 mV, pair 1.6 mV); 20 um keeps the
* gate-drain overlap, and so the kickback onto the 6.5 pF top plate, small
XM1 p inp tail avss sg13_hv_nmos w=20u l=2u ng=2
XM2 n inn tail avss sg13_hv_nmos w=20u l=2u ng=2
* auxiliary (trim) pair: half the main width, same L, so gm_aux/gm_main = 1/2 at every corner; 20 um2 each
* adds 1.6 mV/2 per device to the offset, inside the 2.5 mV budget with the main pair
XMA1 p va tail avss sg13_hv_nmos w=10u l=2u
XMA2 n vb tail avss sg13_hv_nmos w=10u l=2u
* cross-coupled nmos: 4 x 1 um (4 um2) keeps their offset, divided by the pair's gain, well under 1 mV
XM3 x y p avss sg13_hv_nmos w=4u l=1u
XM4 y x n avss sg13_hv_nmos w=4u l=1u
* cross-coupled pmos: 4 x 1 um, matched (4.5 mV/2 um), pulls the losing side back to AVDD
XM5 x y avdd avdd sg13_hv_pmos w=4u l=1u
XM6 y x avdd avdd sg13_hv_pmos w=4u l=1u
* precharge: all four internal nodes to AVDD while ck is low (minimum-width pmos, a few ns at slow)
XR1 x cka avdd avdd sg13_hv_pmos w=1u l=0.4u
XR2 y cka avdd avdd sg13_hv_pmos w=1u l=0.4u
XR3 p cka avdd avdd sg13_hv_pmos w=1u l=0.4u
XR4 n cka avdd avdd sg13_hv_pmos w=1u l=0.4u
* ---- NAND SR latch: x low sets q = 1, y low resets it; both high (precharge) holds.
* nmos stack weak and pmos strong: the gates switch well below AVDD/2, so the common-mode dip of x and y
* early in evaluation does not reach them
XS1P q x avdd avdd sg13_hv_pmos w=2u l=0.4u
XS2P q qb avdd avdd sg13_hv_pmos w=2u l=0.4u
XS1N q x sq avss sg13_hv_nmos w=1u l=0.45u
XS2N sq qb avss avss sg13_hv_nmos w=1u l=0.45u
XR1P qb y avdd avdd sg13_hv_pmos w=2u l=0.4u
XR2P qb q avdd avdd sg13_hv_pmos w=2u l=0.4u
XR1N qb y rq avss sg13_hv_nmos w=1u l=0.45u
XR2N rq q avss avss sg13_hv_nmos w=1u l=0.45u
* wire: internal nodes of the comparator
Cwx x avss 2f
Cwy y avss 2f
Cwp p avss 2f
Cwn n avss 2f
.ends sacomp
