startup: the analog top from zero supplies, reset held
* avdd, dvdd, vref and ibias ramp from 0 together in 10 us; the controls stay in the sequencer's reset state
* (cal = 1, trk = 1, smp = 1, ck = 0, trim = 10000, bits = 0), driven through kit buffers on dvdd as in the
* macro. Settled means vmid, vcm and rrbuf's output within 0.25 mV of their final values, and the bias
* currents within 1%: the bias lines' pin voltages within 0.25 mV (about 0.3% of their currents) and the
* whole AVDD current within 1%. settle_us is counted from the end of the ramp (rst_n is held low for at least
* 10 us after the supplies are in range).
.include ../analog/sar_analog.spice

.param tramp=10u
Vavdd avdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
Vrefs vrefs 0 pwl(0 0 {tramp} {vref})
Rref vrefs vref 1
* ibias from the bench: 10 uA reached with the supplies
Vib ibs 0 pwl(0 0 {tramp} {vdd})
Iib ibs ibias pwl(0 0 {tramp} 10u)
Vins vins 0 pwl(0 0 {tramp} 0.6)
Rin vins vin 1k

* reset-state controls: high ones follow dvdd, low ones sit at 0, each through a kit buffer
Xc_cal d_cal dvdd dvdd 0 sg13g2_buf_2
Xc_trk d_trk dvdd dvdd 0 sg13g2_buf_2
Xc_smp d_smp dvdd dvdd 0 sg13g2_buf_2
Xc_ck  d_ck  0    dvdd 0 sg13g2_buf_2
Xc_t4  d_t4  dvdd dvdd 0 sg13g2_buf_2
Xc_t3  d_t3  0    dvdd 0 sg13g2_buf_2
Xc_t2  d_t2  0    dvdd 0 sg13g2_buf_2
Xc_t1  d_t1  0    dvdd 0 sg13g2_buf_2
Xc_t0  d_t0  0    dvdd 0 sg13g2_buf_2
Xc_b   d_b   0    dvdd 0 sg13g2_buf_2

Xana vin vref ibias d_cal d_trk d_smp d_ck d_t4 d_t3 d_t2 d_t1 d_t0 d_b d_b d_b d_b d_b d_b d_b d_b d_b d_b
+ compb dvdd avdd 0 sar_analog


* tolerances tighter than the defaults: with the defaults the ramp stopped at about 4.5 us with 'timestep too
* small' at vref (design-notes)
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15

.control
set num_threads=1
save v(xana.vmid) v(xana.vcm) v(xana.bufout) v(xana.ib_buf) v(xana.ib_vcm) i(vavdd)
* 30 us: the ramp ends at 10 us, the row allows 10 us more, and the last 2 us give the final values
tran 10n 30u 0 20n
meas tran f_vmid find v(xana.vmid)   at=30u
meas tran f_vcm  find v(xana.vcm)    at=30u
meas tran f_buf  find v(xana.bufout) at=30u
meas tran f_ibb  find v(xana.ib_buf) at=30u
meas tran f_ibv  find v(xana.ib_vcm) at=30u
meas tran f_idd  avg i(vavdd) from=28u to=30u
* the last time each quantity leaves its band; a quantity that is never in band makes its measure fail
let e_vmid = abs(v(xana.vmid) - f_vmid)
let e_vcm  = abs(v(xana.vcm) - f_vcm)
let e_buf  = abs(v(xana.bufout) - f_buf)
let e_ibb  = abs(v(xana.ib_buf) - f_ibb)
let e_ibv  = abs(v(xana.ib_vcm) - f_ibv)
let e_idd  = abs(i(vavdd) - f_idd) / abs(f_idd)
meas tran t_vmid when e_vmid=0.25m cross=LAST
meas tran t_vcm  when e_vcm=0.25m  cross=LAST
meas tran t_buf  when e_buf=0.25m  cross=LAST
meas tran t_ibb  when e_ibb=0.25m  cross=LAST
meas tran t_ibv  when e_ibv=0.25m  cross=LAST
meas tran t_idd  when e_idd=0.01   cross=LAST
* the latest of the six (ngspice has no conditional expression: take the maximum of a vector)
let tset = vector(6)
let tset[0] = t_vmid
let tset[1] = t_vcm
let tset[2] = t_buf
let tset[3] = t_ibb
let tset[4] = t_ibv
let tset[5] = t_idd
let tlast = vecmax(tset)
let settle_us = (tlast - 10u) * 1e6
let vmid_us = (t_vmid - 10u) * 1e6
let vcm_us = (t_vcm - 10u) * 1e6
let buf_us = (t_buf - 10u) * 1e6
let idd_us = (t_idd - 10u) * 1e6
let iavdd_reset_ua = -f_idd * 1e6
print settle_us vmid_us vcm_us buf_us idd_us iavdd_reset_ua
.endc
.end
