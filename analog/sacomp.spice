.subckt sacomp inp inn ck cal t4 t3 t2 t1 t0 q ib dvdd avdd avss
* level shifters
XLCK ck cka ckab dvdd avdd avss lvlup
XLC cal sc scb dvdd avdd avss lvlup
XL4 t4 s4 s4b dvdd avdd avss lvlup
XL3 t3 s3 s3b dvdd avdd avss lvlup
XL2 t2 s2 s2b dvdd avdd avss lvlup
XL1 t1 s1 s1b dvdd avdd avss lvlup
XL0 t0 s0 s0b dvdd avdd avss lvlup

* trim taps from inn (vcm) down; the threshold rises with the code and sits half a step lower while cal = 1
XTD inn va vb s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b sc scb avss trimdac

* bias: 5 uA sunk by the bias block
XPB  ib   ib   avdd avdd sg13_hv_pmos w=4u l=2u      ; diode, L = 2 um (kit: 4.5 mV / sqrt(8) = 1.6 mV a device)
XPT  tm   ib   avdd avdd sg13_hv_pmos w=4u l=2u      ; 5 uA main tail
XPTA ta   ib   avdd avdd sg13_hv_pmos w=2u l=2u      ; 2.5 uA trim tail: half the main, same L

* preamplifier: the top plate floats and vcm does not, so a latch pair on inp would kick it alone (71 mV at tt);
* this static pair stays on and moves the top plate by less than 0.6 mV when ck fires
* main pair: 20 x 2 um = 40 um2 each (kit: 4.5 mV / sqrt(40) = 0.71 mV, 1.0 mV the pair); 2.5 uA a side
XP1  dm   inp  tm   avdd sg13_hv_pmos w=20u l=2u ng=2
XP2  dp   inn  tm   avdd sg13_hv_pmos w=20u l=2u ng=2
* trim pair: half the width on half the current, so half the main pair's gm at the same current density
XPA1 dm   va   ta   avdd sg13_hv_pmos w=10u l=2u
XPA2 dp   vb   ta   avdd sg13_hv_pmos w=10u l=2u
* loads: long diodes (9 um2, 2.3 mV each) with a cross-coupled pair of half their width, which lifts the gain
* from 2.2 to 5.4; outputs at 1.00..1.13 V over the corners
XN1  dm   dm   avss avss sg13_hv_nmos w=1.5u l=6u
XN2  dp   dp   avss avss sg13_hv_nmos w=1.5u l=6u
XN3  dm   dp   avss avss sg13_hv_nmos w=0.75u l=6u
XN4  dp   dm   avss avss sg13_hv_nmos w=0.75u l=6u

* pmos StrongARM, evaluating while ck = 1; inp up takes dm down and x up
XKT  tl   ckab avdd avdd sg13_hv_pmos w=8u l=0.4u
XK1  xp   dm   tl   avdd sg13_hv_pmos w=8u l=1u      ; 8 um2: 2.2 mV the pair, divided by the preamplifier's gain
XK2  yp   dp   tl   avdd sg13_hv_pmos w=8u l=1u
XK3  x    y    xp   avdd sg13_hv_pmos w=4u l=0.5u    ; cross-coupled pmos
XK4  y    x    yp   avdd sg13_hv_pmos w=4u l=0.5u
XK5  x    y    avss avss sg13_hv_nmos w=2u l=0.5u    ; cross-coupled nmos: hold the losing side at avss
XK6  y    x    avss avss sg13_hv_nmos w=2u l=0.5u
XR1  x    ckab avss avss sg13_hv_nmos w=1u l=0.45u   ; reset
XR2  y    ckab avss avss sg13_hv_nmos w=1u l=0.45u
XR3  xp   ckab avss avss sg13_hv_nmos w=1u l=0.45u
XR4  yp   ckab avss avss sg13_hv_nmos w=1u l=0.45u

* three inverters on each of x and y before the SR latch: with the latch on x and y directly, its held state
* loaded them unequally and moved the threshold 1.3 mV towards the other decision
XIXP x1   x    avdd avdd sg13_hv_pmos w=1u l=0.4u
XIXN x1   x    avss avss sg13_hv_nmos w=1u l=0.45u
XIYP y1   y    avdd avdd sg13_hv_pmos w=1u l=0.4u
XIYN y1   y    avss avss sg13_hv_nmos w=1u l=0.45u
XJXP x2   x1   avdd avdd sg13_hv_pmos w=1u l=0.4u
XJXN x2   x1   avss avss sg13_hv_nmos w=1u l=0.45u
XJYP y2   y1   avdd avdd sg13_hv_pmos w=1u l=0.4u
XJYN y2   y1   avss avss sg13_hv_nmos w=1u l=0.45u
XKXP xb   x2   avdd avdd sg13_hv_pmos w=1u l=0.4u
XKXN xb   x2   avss avss sg13_hv_nmos w=1u l=0.45u
XKYP yb   y2   avdd avdd sg13_hv_pmos w=1u l=0.4u
XKYN yb   y2   avss avss sg13_hv_nmos w=1u l=0.45u
XS1P qi   xb   avdd avdd sg13_hv_pmos w=1u l=0.4u
XS2P qi   qbi  avdd avdd sg13_hv_pmos w=1u l=0.4u
XS1N qi   xb   s1n  avss sg13_hv_nmos w=1u l=0.45u
XS2N s1n  qbi  avss avss sg13_hv_nmos w=1u l=0.45u
XR1P qbi  yb   avdd avdd sg13_hv_pmos w=1u l=0.4u
XR2P qbi  qi   avdd avdd sg13_hv_pmos w=1u l=0.4u
XR1N qbi  yb   r1n  avss sg13_hv_nmos w=1u l=0.45u
XR2N r1n  qi   avss avss sg13_hv_nmos w=1u l=0.45u
* equal inverters on qi and qbi: lvldn on one side alone moved the threshold 5.5 mV
XO1P q    qbi  avdd avdd sg13_hv_pmos w=2u l=0.4u
XO1N q    qbi  avss avss sg13_hv_nmos w=1u l=0.45u
XO2P qo   qi   avdd avdd sg13_hv_pmos w=2u l=0.4u
XO2N qo   qi   avss avss sg13_hv_nmos w=1u l=0.45u
* wire: preamplifier outputs and the latch's internal nodes
Cwm dm avss 2f
* wire
Cwp dp avss 2f
* wire
Cwx x avss 2f
* wire
Cwy y avss 2f
.ends sacomp
