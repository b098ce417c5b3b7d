.subckt trkbuf trk trkb dvdd avdd avss
* One shifter serves the eleven bottom-plate drivers. Each driver reads only the inverted level, with 4 um of pmos
* and 4 um of nmos gate.
Xltrk trk trk_up trkb_up dvdd avdd avss lvlup
xtb1 trk_buf trkb_up avdd avdd sg13_hv_pmos w=3u   l=0.40u ng=1   ; fan-out 3 from the lvlup's output inverter
xtb2 trk_buf trkb_up avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1
xtb3 trkb    trk_buf avdd avdd sg13_hv_pmos w=10u  l=0.40u ng=2   ; 88 um of driver gates and the trunk, 0.15 pF
xtb4 trkb    trk_buf avss avss sg13_hv_nmos w=5u   l=0.45u ng=1
* wire: trkb trunk along the eleven drivers
ctrkb trkb avss 30f
.ends trkbuf
