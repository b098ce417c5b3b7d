.subckt lvlup in out outb dvdd avdd avss
* DVDD input inverter: small, it only drives n2's gate (hv devices; Vth about 0.6 V at ss -40 C)
xpi  inb in dvdd dvdd sg13_hv_pmos w=1.0u l=0.40u ng=1   ; 2x the nmos: hv pmos is weaker at |Vgs| 1.08 V
xni  inb in avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1   ; minimum L
* pull-downs, gate at DVDD: wide, minimum L, to sink 4x the pmos current at Vgs = 1.08 V, ss, -40 C
xn1  xb  in  avss avss sg13_hv_nmos w=2.0u l=0.45u ng=2
xn2  x   inb avss avss sg13_hv_nmos w=2.0u l=0.45u ng=2
* cross-coupled loads: narrow and long, about 1/4 of the nmos current at AVDD 3.6 V, still a few ns to pull up
xp1  xb  x  avdd avdd sg13_hv_pmos w=0.30u l=1.0u ng=1
xp2  x   xb avdd avdd sg13_hv_pmos w=0.30u l=1.0u ng=1
* output inverters at AVDD: out = not xb = in, outb = not x = not in
xpo  out  xb avdd avdd sg13_hv_pmos w=1.0u l=0.40u ng=1  ; 2x nmos width for equal edges
xno  out  xb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpob outb x  avdd avdd sg13_hv_pmos w=1.0u l=0.40u ng=1
xnob outb x  avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
* wire
cw1 x  avss 0.5f
* wire
cw2 xb avss 0.5f
.ends lvlup
