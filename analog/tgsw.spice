* tgsw: transmission-gate sampling switch, a (rrbuf out) to b (bus); trk = 1 closes it.
* trk enters at DVDD level and passes an lvlup. Sizing: in track the series path tgsw + bus switch + array is
* about 6.9 pF; the target is tau <= 1.5 ns with a change <= 0.4 ns over 0..2.5 V at every corner. The binding case
* is ss, -40 C, AVDD 2.7 V, where the nmos stops conducting above about 1.6 V and the hv pmos gives only about
* 150 uS/um at 2.5 V: pmos:nmos = 4:1 flattens Ron best per unit of gate (worst about 4.0 kOhm.um of nmos width,
* best 1.3 kOhm.um), so 110 um nmos bounds this switch's Ron to 37 Ohm worst, with a 25 Ohm change.
.subckt tgsw a b trk dvdd avdd avss
xlv trk t tb dvdd avdd avss lvlup
* gate drivers: lvlup out (1 um pmos) -> 4x -> 24x; edges about 0.5 ns into 0.15 / 0.5 pF of switch gate
xp1 t1  tb avdd avdd sg13_hv_pmos w=4u  l=0.40u ng=1  ; t1 = trk
xn1 t1  tb avss avss sg13_hv_nmos w=2u  l=0.45u ng=1
xp2 gn  t1 avdd avdd sg13_hv_pmos w=16u l=0.40u ng=2  ; gn = trk, nmos gate (110 um x 0.45 um)
xn2 gn  t1 avss avss sg13_hv_nmos w=8u  l=0.45u ng=1
xp3 t2  t  avdd avdd sg13_hv_pmos w=4u  l=0.40u ng=1  ; t2 = not trk
xn3 t2  t  avss avss sg13_hv_nmos w=2u  l=0.45u ng=1
xp4 gp  t2 avdd avdd sg13_hv_pmos w=24u l=0.40u ng=3  ; gp = not trk, pmos gate (440 um x 0.4 um)
xn4 gp  t2 avss avss sg13_hv_nmos w=16u l=0.45u ng=2  ; pulls the large pmos gate down fast
* the switch: minimum L for the least Ron per gate area; 10 um fingers
xsn a gn b avss sg13_hv_nmos w=110u l=0.45u ng=11  ; conducts 0 .. 1.5 V at slow
xsp a gp b avdd sg13_hv_pmos w=440u l=0.40u ng=44  ; 4x nmos: conducts 1.2 .. 2.5 V at slow
* wire: rrbuf output to the switch (a) and the switch to the bus trunk (b)
cwa a avss 20f
* wire
cwb b avss 40f
.ends tgsw
