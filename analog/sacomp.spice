* sacomp: SAR comparator on sg13_hv devices: a static pmos preamplifier with its trim pair, a pmos StrongARM
* latch, and a NAND SR latch behind three inverters on each side. ck = 1 evaluates, ck = 0 resets the StrongARM;
* the SR latch holds q while ck is low. q = 1 when inp - inn is above the threshold; the threshold rises with the
* trim code t4..t0 (10000 = middle). ck and t4..t0 enter at DVDD level, each through an lvlup; q is at AVDD level
* (lvldn takes it to DVDD).
* Why a preamplifier: inp is the floating 6.5 pF top plate and inn is the low-impedance vcm, so charge that the
* input devices take when a dynamic stage fires lands on inp alone. A StrongARM pair on the top plate (40 um2,
* drains swinging 3.3 V in 1 ns) dipped top by 71 mV against 9 mV on vcm: a threshold of +68 mV at tt. Behind
* a preamplifier, whose input pair stays on, the top plate moved < 0.6 mV when ck fired.
* Why the cross-coupled loads: with diode loads alone the gain was 2.2 and the latch's small devices set the
* offset (5.0 mV rms over six tt samples); the cross-coupled pair (half the diodes' width) raises the gain to 5.4
* and the latch devices doubled: 1.7 mV rms over six tt samples (threshold at 10000, from its nominal value).
* Why the inverters: with the SR latch on x and y directly, the held state loaded x and y unequally and the
* threshold moved >= 1.3 mV towards the other decision; one inverter left 0.3..1.3 mV; three leave < 0.3 mV
* (decisions at fixed inputs after q = 1 and after q = 0 agree). lvldn on q alone moved the threshold 5.5 mV:
* qi and qbi drive equal inverters.
* Trim: a pmos pair of half the width on half the current (the same current density: gm 1/2 of the main pair) on
* the same loads, gates at va/vb from trimdac: the threshold moves by (vb - va) / 2 = (k - 16) string segments.
* Simulated, no mismatch (trim bench's comparator deck): threshold at 10000 +0.22 / +0.02 / +0.33 mV
* (tt / slow / fast); steps 1.35..1.41 / 1.40..1.42 / 1.31..1.36 mV; 0.24 mV resolved in 2.8 ns ck to q at slow;
* 14.7 uA average at 4 MHz (slow). Preamplifier gain -5.4 / -5.6 / -5.4 (.op).
* Bias: ib sinks 5 uA out of a diode-connected pmos here; the preamplifier's tails mirror it (12.5 uA static).
.subckt sacomp inp inn ck t4 t3 t2 t1 t0 q ib dvdd avdd avss
* ---- level shifters (lvlup: in out outb dvdd avdd avss)
XLCK ck cka ckab dvdd avdd avss lvlup
XL4 t4 s4 s4b dvdd avdd avss lvlup
XL3 t3 s3 s3b dvdd avdd avss lvlup
XL2 t2 s2 s2b dvdd avdd avss lvlup
XL1 t1 s1 s1b dvdd avdd avss lvlup
XL0 t0 s0 s0b dvdd avdd avss lvlup
* ---- trim string and tap muxes: va = T(k), vb = T(32 - k), one segment ~1.4 mV apart, from inn (vcm) down
XTD inn va vb s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trimdac
* ---- bias: 5 uA from the bias block
XPB  ib   ib   avdd avdd sg13_hv_pmos w=4u l=2u      ; diode, L = 2 um (kit: 4.5 mV / sqrt(8) = 1.6 mV a device)
XPT  tm   ib   avdd avdd sg13_hv_pmos w=4u l=2u      ; 5 uA main tail
XPTA ta   ib   avdd avdd sg13_hv_pmos w=2u l=2u      ; 2.5 uA trim tail: half the main, same L
* ---- preamplifier: pmos pair, diode-connected nmos loads
* main pair: 20 x 2 um = 40 um2 each (kit: 4.5 mV / sqrt(40) = 0.71 mV, 1.0 mV the pair); 2.5 uA a side
XP1  dm   inp  tm   avdd sg13_hv_pmos w=20u l=2u ng=2
XP2  dp   inn  tm   avdd sg13_hv_pmos w=20u l=2u ng=2
* trim pair: 10 x 2 um, 2.5 uA: gm 1/2 of the main pair; adds 1.0 mV x 1/2 to the offset
XPA1 dm   va   ta   avdd sg13_hv_pmos w=10u l=2u
XPA2 dp   vb   ta   avdd sg13_hv_pmos w=10u l=2u
* loads: diodes 1.5 x 6 um (9 um2, 2.3 mV each) and a cross-coupled pair of half their width (gain x2.4);
* all long, so that their offset is divided by the gain; outputs at 1.00..1.13 V over the corners (.op)
XN1  dm   dm   avss avss sg13_hv_nmos w=1.5u l=6u
XN2  dp   dp   avss avss sg13_hv_nmos w=1.5u l=6u
XN3  dm   dp   avss avss sg13_hv_nmos w=0.75u l=6u
XN4  dp   dm   avss avss sg13_hv_nmos w=0.75u l=6u
* ---- pmos StrongARM: tail on while ck = 1 (ckab low); x, y, xp, yp reset to avss while ck = 0
* inp up -> dm down -> XK1 takes more current -> x rises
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
* ---- x and y each drive one inverter (equal loads that do not depend on the held state), then a NAND SR latch:
* xb low sets q = 1, yb low resets it; both high (reset) holds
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
* equal output inverters on qi and qbi; q = not qbi drives lvldn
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
