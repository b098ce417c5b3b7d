* Break-before-make: each path's pmos gate moves first and its nmos gate is driven from it, so the nmos gate moves
* last on either edge, and each path's request is a NOR of its own select and the other path's nmos gate.
.subckt inmux vin vmid cal out dvdd avdd avss
xlv cal c cb dvdd avdd avss lvlup
* path M (vmid): mreq = NOR(cb, vn) ; mp = not mreq (pmos gate) ; mn = not mp (nmos gate)
xm1 m1   cb   avdd avdd sg13_hv_pmos w=2u l=0.40u ng=1  ; NOR pull-up, 2 in series
xm2 mreq vn   m1   avdd sg13_hv_pmos w=2u l=0.40u ng=1
xm3 mreq cb   avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm4 mreq vn   avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm5 mp   mreq avdd avdd sg13_hv_pmos w=2u l=0.40u ng=1  ; drives 16 um pmos gate and the mn inverter
xm6 mp   mreq avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xm7 mn   mp   avdd avdd sg13_hv_pmos w=2u l=0.40u ng=1  ; drives 4 um nmos gate and the other NOR
xm8 mn   mp   avss avss sg13_hv_nmos w=1u l=0.45u ng=1
* path V (vin): vreq = NOR(c, mn) ; vp = not vreq ; vn = not vp
xv1 v1   c    avdd avdd sg13_hv_pmos w=2u l=0.40u ng=1
xv2 vreq mn   v1   avdd sg13_hv_pmos w=2u l=0.40u ng=1
xv3 vreq c    avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xv4 vreq mn   avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xv5 vp   vreq avdd avdd sg13_hv_pmos w=2u l=0.40u ng=1
xv6 vp   vreq avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xv7 vn   vp   avdd avdd sg13_hv_pmos w=2u l=0.40u ng=1
xv8 vn   vp   avss avss sg13_hv_nmos w=1u l=0.45u ng=1
* switches: 4:1 for the flattest Ron, at most ~1.0 kOhm over 0..2.5 V at ss, -40 C, 2.7 V (target 2 kOhm)
xsmn vmid mn out avss sg13_hv_nmos w=4u  l=0.45u ng=1
xsmp vmid mp out avdd sg13_hv_pmos w=16u l=0.40u ng=2
xsvn vin  vn out avss sg13_hv_nmos w=4u  l=0.45u ng=1
xsvp vin  vp out avdd sg13_hv_pmos w=16u l=0.40u ng=2
* wire: out to rrbuf's input pair
cwo out avss 15f
.ends inmux
