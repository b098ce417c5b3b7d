* topsw: top-plate switch, top to vcm; smp = 1 closes it. smp enters at DVDD level and passes an lvlup.
* Choice: one nmos with a half-size dummy. At the sampling instant both sides sit at vcm (~1.25 V), so the
* channel charge W L Cox (VAVDD - vcm - Vt) and the gate overlap charge do not depend on the input: the injection
* is one fixed offset that calibration trims out. A transmission gate would not help here: at 1.25 V and AVDD 2.7 V
* (ss, -40 C) the hv pmos conducts 5 uS/um against 244 uS/um for the nmos, so it adds junction capacitance on top
* and charge of its own without lowering Ron. The dummy (W/2, source and drain on top, gate on the inverse
* of smp, driven one stage later) takes back the half of the channel charge and the overlap kick that the main
* device leaves on top, so that little of the trim range is spent. Simulated in the real track load
* (tb/blk_topsw.spice): v(top) - v(vcm) steps by +1.29 / +1.34 mV (input 0.1 / 2.4 V) at tt, +0.75 / +0.75 mV
* at slow, +1.93 / +1.80 mV at fast: at most 0.13 mV (0.05 LSB) depends on the input.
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
* dummy: half width, same L, shorted on top
xdm top sd top avss sg13_hv_nmos w=20u l=0.45u ng=2
* wire: vcm line to the switch
cwv vcm avss 30f
.ends topsw
