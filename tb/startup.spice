startup: the analog top from zero supplies, reset held
.include ../analog/sar_analog.spice

* supplies, vref and ibias ramp together in 10 us
.param tramp=10u
Vavdd avdd 0 pwl(0 0 {tramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
Vrefs vrefs 0 pwl(0 0 {tramp} {vref})
Rref vrefs vref 1
Vib ibs 0 pwl(0 0 {tramp} {vdd})
Iib ibs ibias pwl(0 0 {tramp} 10u)
Vins vins 0 pwl(0 0 {tramp} 0.6)
Rin vins vin 1k

* the sequencer's reset state through kit buffers: cal, trk, smp high, ck low, trim 10000, bits low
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

* with the default tolerances the ramp stopped at about 4.5 us with 'timestep too small' at vref
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15

.control
set num_threads=1
save v(vref) v(xana.vmid) v(xana.vcm) v(xana.bufout) i(vavdd)
+ @n.xana.xbias.xm0.nsg13_hv_nmos[ids] @n.xana.xbias.xmb.nsg13_hv_nmos[ids]
+ @n.xana.xbias.xmv.nsg13_hv_nmos[ids] @n.xana.xbias.xmc.nsg13_hv_nmos[ids]
tran 10n 30u 0 20n

* final values, the mean of the last 2 us
let ib_diode = @n.xana.xbias.xm0.nsg13_hv_nmos[ids]
let ib_buffer = @n.xana.xbias.xmb.nsg13_hv_nmos[ids]
let ib_follower = @n.xana.xbias.xmv.nsg13_hv_nmos[ids]
let ib_comparator = @n.xana.xbias.xmc.nsg13_hv_nmos[ids]
meas tran f_vref avg v(vref) from=28u to=30u
meas tran f_vmid avg v(xana.vmid) from=28u to=30u
meas tran f_vcm avg v(xana.vcm) from=28u to=30u
meas tran f_buf avg v(xana.bufout) from=28u to=30u
meas tran f_diode avg ib_diode from=28u to=30u
meas tran f_ibb avg ib_buffer from=28u to=30u
meas tran f_ibv avg ib_follower from=28u to=30u
meas tran f_ibc avg ib_comparator from=28u to=30u
meas tran f_idd avg i(vavdd) from=28u to=30u

* bands on the final state: a dead or wrong block fails here even when it is steady
let vmid_err_mv = (f_vmid - f_vref/2)*1e3
let vcm_offset_mv = (f_vcm - f_vmid)*1e3
let buf_offset_mv = (f_buf - f_vmid)*1e3
let ibias_ua = f_diode*1e6
let ib_buf_ua = f_ibb*1e6
let ib_vcm_ua = f_ibv*1e6
let ib_cmp_ua = f_ibc*1e6
let iavdd_reset_ua = -f_idd*1e6
print vmid_err_mv vcm_offset_mv buf_offset_mv ibias_ua ib_buf_ua ib_vcm_ua ib_cmp_ua iavdd_reset_ua

* the last time each quantity leaves its band; one that never enters its band makes its measure fail
let e_vmid = abs(v(xana.vmid) - f_vmid)
let e_vcm = abs(v(xana.vcm) - f_vcm)
let e_buf = abs(v(xana.bufout) - f_buf)
let e_ibb = abs(ib_buffer - f_ibb)/f_ibb
let e_ibv = abs(ib_follower - f_ibv)/f_ibv
let e_ibc = abs(ib_comparator - f_ibc)/f_ibc
let e_idd = abs(i(vavdd) - f_idd)/abs(f_idd)
meas tran t_vmid when e_vmid=0.25m cross=LAST
meas tran t_vcm when e_vcm=0.25m cross=LAST
meas tran t_buf when e_buf=0.25m cross=LAST
meas tran t_ibb when e_ibb=0.01 cross=LAST
meas tran t_ibv when e_ibv=0.01 cross=LAST
meas tran t_ibc when e_ibc=0.01 cross=LAST
meas tran t_idd when e_idd=0.01 cross=LAST
let settle_vmid_us = (t_vmid - 10u)*1e6
let settle_vcm_us = (t_vcm - 10u)*1e6
let settle_buf_us = (t_buf - 10u)*1e6
let settle_ib_buf_us = (t_ibb - 10u)*1e6
let settle_ib_vcm_us = (t_ibv - 10u)*1e6
let settle_ib_cmp_us = (t_ibc - 10u)*1e6
let settle_iavdd_us = (t_idd - 10u)*1e6
print settle_vmid_us settle_vcm_us settle_buf_us settle_ib_buf_us settle_ib_vcm_us settle_ib_cmp_us
+ settle_iavdd_us
.endc
.end
