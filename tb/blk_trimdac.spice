trimdac settling: code changes 120 ns before ck, as the sequencer sets them
* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefs vrefs 0 {vref}
Rref vrefs vref 1
Vib ibs 0 {vdd}
Iib ibs ibias 10u
Xbias ibias ib_buf ib_cmp ib_vcm avdd 0 bias
Xvmid vref vmid 0 vmid
Xvcm vmid vcm ib_vcm avdd 0 vcm
* rrbuf's bias branch
XMbl ib_buf ib_buf avdd avdd sg13_hv_pmos w=8u l=2u ng=2

* the top plate sampled to vcm once, then left floating
XCs top 0 cap_cmim w=65.8u l=65.8u
Xtop top vcm smp dvdd avdd 0 topsw
Xcmp top vcm ck cal t4 t3 t2 t1 t0 q ib_cmp dvdd avdd 0 sacomp
Xdn q compb dvdd 0 lvldn
Xin compq compb dvdd 0 sg13g2_inv_1

* controls from kit buffers on dvdd, 1 ns source edges; ck high in the second half of each 250 ns cycle
Vck cks 0 pulse(0 {dvdd} 125n 1n 1n 124n 250n)
Vsmp smps 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
Vcal cals 0 pwl(0 {dvdd} 4005n {dvdd} 4006n 0)
* codes, each set 5 ns after ck falls: 10000, 01000 at 1005 ns (the search's first step), 01111 at 2005 ns,
* 10000 at 2755 ns (every bit), 00000 at 3505 ns, 11111 at 4255 ns (full scale, in conversion)
Vt4 t4s 0 pwl(0 {dvdd} 1005n {dvdd} 1006n 0 2755n 0 2756n {dvdd} 3505n {dvdd} 3506n 0 4255n 0 4256n {dvdd})
Vt3 t3s 0 pwl(0 0 1005n 0 1006n {dvdd} 2755n {dvdd} 2756n 0 4255n 0 4256n {dvdd})
Vt2 t2s 0 pwl(0 0 2005n 0 2006n {dvdd} 2755n {dvdd} 2756n 0 4255n 0 4256n {dvdd})
Vt1 t1s 0 pwl(0 0 2005n 0 2006n {dvdd} 2755n {dvdd} 2756n 0 4255n 0 4256n {dvdd})
Vt0 t0s 0 pwl(0 0 2005n 0 2006n {dvdd} 2755n {dvdd} 2756n 0 4255n 0 4256n {dvdd})
Xbck ck cks dvdd 0 sg13g2_buf_2
Xbsmp smp smps dvdd 0 sg13g2_buf_2
Xbcal cal cals dvdd 0 sg13g2_buf_2
Xb4 t4 t4s dvdd 0 sg13g2_buf_2
Xb3 t3 t3s dvdd 0 sg13g2_buf_2
Xb2 t2 t2s dvdd 0 sg13g2_buf_2
Xb1 t1 t1s dvdd 0 sg13g2_buf_2
Xb0 t0 t0s dvdd 0 sg13g2_buf_2

.control
save v(xcmp.va) v(xcmp.vb) v(ck)
tran 0.5n 5500n 0 2n
* threshold error at the first ck after each change against the same phase three cycles later
meas tran f0b find v(xcmp.vb) at=874n
meas tran f0a find v(xcmp.va) at=874n
let f0 = f0b - f0a
meas tran d1b find v(xcmp.vb) at=1124n
meas tran d1a find v(xcmp.va) at=1124n
let d1 = d1b - d1a
meas tran f1b find v(xcmp.vb) at=1874n
meas tran f1a find v(xcmp.va) at=1874n
let f1 = f1b - f1a
meas tran d2b find v(xcmp.vb) at=2124n
meas tran d2a find v(xcmp.va) at=2124n
let d2 = d2b - d2a
meas tran f2b find v(xcmp.vb) at=2624n
meas tran f2a find v(xcmp.va) at=2624n
let f2 = f2b - f2a
meas tran d3b find v(xcmp.vb) at=2874n
meas tran d3a find v(xcmp.va) at=2874n
let d3 = d3b - d3a
meas tran f3b find v(xcmp.vb) at=3374n
meas tran f3a find v(xcmp.va) at=3374n
let f3 = f3b - f3a
meas tran d4b find v(xcmp.vb) at=3624n
meas tran d4a find v(xcmp.va) at=3624n
let d4 = d4b - d4a
meas tran f4b find v(xcmp.vb) at=3874n
meas tran f4a find v(xcmp.va) at=3874n
let f4 = f4b - f4a
meas tran d5b find v(xcmp.vb) at=4374n
meas tran d5a find v(xcmp.va) at=4374n
let d5 = d5b - d5a
meas tran f5b find v(xcmp.vb) at=5374n
meas tran f5a find v(xcmp.va) at=5374n
let f5 = f5b - f5a
let settle_search_mv = 500 * (d1 - f1)
let settle_carry_mv = 500 * (d3 - f3)
let settle_small_mv = 500 * (d2 - f2)
let settle_low_mv = 500 * (d4 - f4)
let settle_full_mv = 500 * (d5 - f5)
let move_search_mv = 500 * (f1 - f0)
let move_full_mv = 500 * (f5 - f4)
echo "settle_search_mv = $&settle_search_mv"
echo "settle_small_mv = $&settle_small_mv"
echo "settle_carry_mv = $&settle_carry_mv"
echo "settle_low_mv = $&settle_low_mv"
echo "settle_full_mv = $&settle_full_mv"
echo "move_search_mv = $&move_search_mv"
echo "move_full_mv = $&move_full_mv"
.endc
.end
