* Sized for tau <= 1.5 ns with a change <= 0.4 ns over 0..2.5 V together with the bus switches and the array
* (6.9 pF in series). At ss, -40 C, 2.7 V the nmos stops conducting above about 1.6 V and the pmos gives about
* 150 uS/um at 2.5 V, so pmos:nmos = 4:1 flattens Ron best per unit of gate.
.subckt tgsw a b trk dvdd avdd avss
xlv trk t tb dvdd avdd avss lvlup
* gate drivers: lvlup out (1 um pmos) -> 4x -> 22x / 32x into the switch gates
xp1 t1  t  avdd avdd sg13_hv_pmos w=4u  l=0.40u ng=1  ; t1 = not trk
xn1 t1  t  avss avss sg13_hv_nmos w=2u  l=0.45u ng=1
xp2 gn  t1 avdd avdd sg13_hv_pmos w=22u l=0.40u ng=3  ; gn = trk, nmos gate (154 um x 0.45 um)
xn2 gn  t1 avss avss sg13_hv_nmos w=11u l=0.45u ng=2
xp3 t2  tb avdd avdd sg13_hv_pmos w=4u  l=0.40u ng=1  ; t2 = trk
xn3 t2  tb avss avss sg13_hv_nmos w=2u  l=0.45u ng=1
xp4 gp  t2 avdd avdd sg13_hv_pmos w=32u l=0.40u ng=4  ; gp = not trk, pmos gate (616 um x 0.4 um)
xn4 gp  t2 avss avss sg13_hv_nmos w=22u l=0.45u ng=3  ; pulls the large pmos gate down fast
* the switch: minimum L for the least Ron per gate area; 9.6 um fingers
xsn a gn b avss sg13_hv_nmos w=154u l=0.45u ng=16  ; 26 Ohm worst, 18 Ohm change over the range at slow
xsp a gp b avdd sg13_hv_pmos w=616u l=0.40u ng=64  ; 4x nmos: conducts 1.2 .. 2.5 V at slow
* wire: rrbuf output to the switch (a) and the switch to the bus trunk (b)
cwa a avss 20f
* wire
cwb b avss 40f
.ends tgsw
