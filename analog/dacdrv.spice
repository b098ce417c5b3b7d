.subckt dacdrv bot bus vref bit trkb dvdd avdd avss n=1
* switch sizes
* Each scales with n, the units on bot (6.32 fF each), floored at the kit's practical minimum, fingers <= 8 um. Ron
* at ss, -40 C, AVDD 2.7 V: nmos to avss 1.3 kOhm.um, pmos from vref 2.5 V 6.6 kOhm.um, transmission gate with
* pmos:nmos = 4:1 1.3 .. 4.0 kOhm.um of nmos over 0..2.5 V (peak near 1.5 V).
* bus switch: 4.0k / 0.175 um x 6.95 fF (wcs) = 0.16 ns a bit, 0.11 ns change over 0..2.5 V; pmos 4x for the
* flattest Ron. tau to the bus 0.36 / 0.27 ns at slow / fast (n = 512)
.param wbn={max(0.3u, n*0.175u)} wbp={max(1.2u, n*0.7u)}
* vref pmos: 6.6k / 0.078 um x 6.95 fF = 0.59 ns into the bit's own cap (the series array makes the real load
* smaller). tau to vref 0.70 / 0.67 ns at slow / fast, and 0.91 ns at ss, 125 C, 2.7 V, the slowest crossing
* (n = 512)
.param wrp={max(0.6u, n*0.078u)}
* avss nmos: 1.3k / 0.02 um x 6.95 fF = 0.45 ns. tau to avss 0.55 / 0.54 ns at slow / fast (n = 512)
.param wgn={max(0.3u, n*0.02u)}
* gate drivers: the final stage scales with the gate it drives (edges about 1..2 ns at n = 512)
.param wdbp={max(0.6u, n*0.04u)} wdbn={max(0.6u, n*0.014u)} wdr={max(0.6u, n*0.01u)} wdg={max(0.6u, n*0.006u)}

* bit to AVDD level; trkb comes in at AVDD level, inverted, from the one trk shifter that serves every bit
xlb bit b bitb dvdd avdd avss lvlup

* requests, active low: rqb = not(not trk and bit), gqb = not(not trk and not bit)
xr1 rqb trkb avdd avdd sg13_hv_pmos w=1u   l=0.40u       ; NAND2, minimum (drives one NOR3 input)
xr2 rqb b    avdd avdd sg13_hv_pmos w=1u   l=0.40u
xr3 rqb trkb r1   avss sg13_hv_nmos w=1u   l=0.45u       ; 2 in series: 2x width
xr4 r1  b    avss avss sg13_hv_nmos w=1u   l=0.45u
xg1 gqb trkb avdd avdd sg13_hv_pmos w=1u   l=0.40u
xg2 gqb bitb avdd avdd sg13_hv_pmos w=1u   l=0.40u
xg3 gqb trkb g1   avss sg13_hv_nmos w=1u   l=0.45u
xg4 g1  bitb avss avss sg13_hv_nmos w=1u   l=0.45u

* break-before-make
* Each path's enable is a NOR3 of its own request and the "on" level of the other two paths' last gate to move:
* the bus nmos gate gbn (driven from gbp, so it lags on both edges), ron (the vref pmos gate grp, inverted after
* it) and the avss nmos gate ggn. A path closes only after the others have opened. The three series pmos against
* 2 um pull-downs put the NOR3's threshold near the nmos Vt, so an "on" gate counts as off only once it is near
* the switch's own threshold. The gaps in each group below are read 0.3 V short of conduction (tb/blk_dacdrv.spice,
* slow / fast, trk through the shared shifter).

* bus path: xb = NOR3(trkb, ron, ggn), gbp = not xb (pmos gate), gbn = not gbp (nmos gate, moves last)
* gap bus off to vref on 0.39 / 0.27 ns, vref off to bus on 1.24 / 1.06 ns (n = 512)
xb1 xb1 trkb avdd avdd sg13_hv_pmos w=2u   l=0.40u
xb2 xb2 ron  xb1  avdd sg13_hv_pmos w=2u   l=0.40u
xb3 xb  ggn  xb2  avdd sg13_hv_pmos w=2u   l=0.40u
xb4 xb  trkb avss avss sg13_hv_nmos w=2u   l=0.45u
xb5 xb  ron  avss avss sg13_hv_nmos w=2u   l=0.45u
xb6 xb  ggn  avss avss sg13_hv_nmos w=2u   l=0.45u
xb7 gbp xb   avdd avdd sg13_hv_pmos w={wdbp} l=0.40u ng={max(1,ceil(wdbp/8u-0.01))} ; drives wbp of gate
xb8 gbp xb   avss avss sg13_hv_nmos w={wdbp} l=0.45u ng={max(1,ceil(wdbp/8u-0.01))}
xb9 gbn gbp  avdd avdd sg13_hv_pmos w={2*wdbn} l=0.40u ng={max(1,ceil(2*wdbn/8u-0.01))} ; drives wbn of gate
xba gbn gbp  avss avss sg13_hv_nmos w={wdbn} l=0.45u ng={max(1,ceil(wdbn/8u-0.01))}

* vref path: xr = NOR3(rqb, gbn, ggn), grp = not xr (pmos gate, low = on), ron = not grp
* gap avss off to vref on 0.33 / 0.25 ns (n = 512), 0.11 / 0.06 ns (n = 1)
xc1 xc1 rqb  avdd avdd sg13_hv_pmos w=2u   l=0.40u
xc2 xc2 gbn  xc1  avdd sg13_hv_pmos w=2u   l=0.40u
xc3 xr  ggn  xc2  avdd sg13_hv_pmos w=2u   l=0.40u
xc4 xr  rqb  avss avss sg13_hv_nmos w=2u   l=0.45u
xc5 xr  gbn  avss avss sg13_hv_nmos w=2u   l=0.45u
xc6 xr  ggn  avss avss sg13_hv_nmos w=2u   l=0.45u
xc7 grp xr   avdd avdd sg13_hv_pmos w={wdr} l=0.40u ng={max(1,ceil(wdr/8u-0.01))} ; drives wrp of gate
xc8 grp xr   avss avss sg13_hv_nmos w={wdr} l=0.45u ng={max(1,ceil(wdr/8u-0.01))}
xc9 ron grp  avdd avdd sg13_hv_pmos w=1u   l=0.40u       ; sense inverter: reads the gate itself
xca ron grp  avss avss sg13_hv_nmos w=0.5u l=0.45u

* avss path: xg = NOR3(gqb, gbn, ron), ggn = buffered xg (nmos gate, high = on)
* gap vref off to avss on 0.53 / 0.46 ns (n = 512), 0.41 / 0.37 ns (n = 1)
xd1 xd1 gqb  avdd avdd sg13_hv_pmos w=2u   l=0.40u
xd2 xd2 gbn  xd1  avdd sg13_hv_pmos w=2u   l=0.40u
xd3 xg  ron  xd2  avdd sg13_hv_pmos w=2u   l=0.40u
xd4 xg  gqb  avss avss sg13_hv_nmos w=2u   l=0.45u
xd5 xg  gbn  avss avss sg13_hv_nmos w=2u   l=0.45u
xd6 xg  ron  avss avss sg13_hv_nmos w=2u   l=0.45u
xd7 xgb xg   avdd avdd sg13_hv_pmos w=1u   l=0.40u
xd8 xgb xg   avss avss sg13_hv_nmos w=0.5u l=0.45u
xd9 ggn xgb  avdd avdd sg13_hv_pmos w={2*wdg} l=0.40u ng={max(1,ceil(2*wdg/8u-0.01))} ; drives wgn of gate
xda ggn xgb  avss avss sg13_hv_nmos w={wdg} l=0.45u ng={max(1,ceil(wdg/8u-0.01))}

* switches, minimum L
* control edge to 50 % of the move, n = 512, slow / fast: bit to vref 3.4 / 3.1 ns, bit to avss 4.2 / 2.7 ns,
* trk to the bus 3.8 / 3.0 ns (3.5 / 2.8 ns with a shifter in each driver)
xsbn bus gbn bot avss sg13_hv_nmos w={wbn} l=0.45u ng={max(1,ceil(wbn/8u-0.01))}
xsbp bus gbp bot avdd sg13_hv_pmos w={wbp} l=0.40u ng={max(1,ceil(wbp/8u-0.01))}
xsrp vref grp bot avdd sg13_hv_pmos w={wrp} l=0.40u ng={max(1,ceil(wrp/8u-0.01))}
xsgn bot ggn avss avss sg13_hv_nmos w={wgn} l=0.45u ng={max(1,ceil(wgn/8u-0.01))}

* wire: tap of the bus trunk into this driver
cwb bus avss {2f + n*0.02f}
* wire: vref and avss straps to the bit's switches
cwr vref avss {1f + n*0.01f}
.ends dacdrv
