* blk_topsw: charge injection of the top-plate switch at the sampling instant, with the input at 0.1 V and 2.4 V.
* Two copies of the real track load (trackload: tgsw, bus switches, array, topsw, vcm, bias), each driven by an
* ideal follower at its level; smp falls at 10 ns (topsw opens first), trk stays high until 80 ns, so the
* bottom plates still follow the input when the top plate is cut loose. The injection is the step of
* v(top) - v(vcm) from just before smp falls to 45 ns after (what the comparator will see against vcm).
* Its difference between the two levels is the signal-dependent part (calibration removes the common part).
.options rshunt=1e12
.include trackload.spice
vdv  dvdd 0 {dvdd}
vav  avdd 0 {vdd}
vrf  vref 0 {vref}
vmd  vmid 0 {vref/2}
iib1 avdd ib1 10u
iib2 avdd ib2 10u
xbp1 ibb1 ibb1 avdd avdd sg13_hv_pmos w=8u l=2u ng=2
xbp2 ibb2 ibb2 avdd avdd sg13_hv_pmos w=8u l=2u ng=2
vsm  sms 0 pwl(0 {dvdd} 10n {dvdd} 10.2n 0)
rsm  sms smp 500
vtk  tks 0 pwl(0 {dvdd} 80n {dvdd} 80.2n 0)
rtk  tks trk 500
vlo  olo 0 0.1
vhi  ohi 0 2.4
x1 olo vmid vref ib1 trk smp 0 ibb1 top1 vcm1 dvdd avdd 0 trackload
x2 ohi vmid vref ib2 trk smp 0 ibb2 top2 vcm2 dvdd avdd 0 trackload
.control
set num_threads=1
save v(top1) v(vcm1) v(top2) v(vcm2)
tran 0.05n 60n
meas tran a1 find v(top1) at=9n
meas tran b1 find v(vcm1) at=9n
meas tran c1 find v(top1) at=55n
meas tran d1 find v(vcm1) at=55n
meas tran a2 find v(top2) at=9n
meas tran b2 find v(vcm2) at=9n
meas tran c2 find v(top2) at=55n
meas tran d2 find v(vcm2) at=55n
let inj_0v1_mv = ((c1-d1)-(a1-b1))*1e3
let inj_2v4_mv = ((c2-d2)-(a2-b2))*1e3
let inj_diff_mv = inj_2v4_mv - inj_0v1_mv
let inj_diff_lsb = inj_diff_mv/2.441
let top_step_0v1_mv = (c1-a1)*1e3
let top_step_2v4_mv = (c2-a2)*1e3
print inj_0v1_mv inj_2v4_mv inj_diff_mv inj_diff_lsb top_step_0v1_mv top_step_2v4_mv
.endc
.end
