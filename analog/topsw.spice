* One nmos with a half-size dummy. Both sides sit at vcm at the sampling instant, so the channel and overlap
* charge do not depend on the input and calibration trims them out. A pmos would add junction capacitance and
* charge without lowering Ron: at 1.25 V and 2.7 V (ss, -40 C) it conducts 5 uS/um against the nmos's 244 uS/um.
.subckt topsw top vcm smp dvdd avdd avss
xlv smp s sb dvdd avdd avss lvlup
xp1 s1  s  avdd avdd sg13_hv_pmos w=4u l=0.40u ng=1   ; s1 = not smp
xn1 s1  s  avss avss sg13_hv_nmos w=2u l=0.45u ng=1
xp2 sn  s1 avdd avdd sg13_hv_pmos w=8u l=0.40u ng=1   ; sn = smp: main gate (40 um x 0.45 um), ~0.3 ns edges
xn2 sn  s1 avss avss sg13_hv_nmos w=4u l=0.45u ng=1
xp3 sd  sn avdd avdd sg13_hv_pmos w=4u l=0.40u ng=1   ; sd = not smp, one stage after sn: the dummy closes
xn3 sd  sn avss avss sg13_hv_nmos w=2u l=0.45u ng=1   ; only once the main device has opened
* main switch: 40 um gives ~100 Ohm at vcm at slow (244 uS/um at Vgs 1.45 V), constant over the input
xsw top sn vcm avss sg13_hv_nmos w=40u l=0.45u ng=4
* dummy: half width, shorted on top, closes one stage after the main device opens: takes back its half of the
* channel charge and the overlap kick
xdm top sd top avss sg13_hv_nmos w=20u l=0.45u ng=2
* wire: vcm line to the switch
cwv vcm avss 30f
.ends topsw
