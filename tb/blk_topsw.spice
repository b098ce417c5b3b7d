blk_topsw: top-plate switch charge injection at the sampling instant, input at 0.1 V and 2.4 V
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

* smp falls at 10 ns and trk at 80 ns, so the bottom plates still follow the input when the top plate is cut loose
vsm  sms 0 pwl(0 {dvdd} 10n {dvdd} 10.2n 0)
rsm  sms smp 500
vtk  tks 0 pwl(0 {dvdd} 80n {dvdd} 80.2n 0)
rtk  tks trk 500
vlo  olo 0 0.1
vhi  ohi 0 2.4
x1 olo vmid vref ib1 trk smp 0 0 0 0 0 0 0 0 0 0 ibb1 top1 vcm1 dvdd avdd 0 trackload
x2 ohi vmid vref ib2 trk smp 0 0 0 0 0 0 0 0 0 0 ibb2 top2 vcm2 dvdd avdd 0 trackload
.control
set num_threads=1
save v(top1) v(vcm1) v(top2) v(vcm2)
tran 0.05n 60n

* injection: the step of top - vcm from before smp falls to 45 ns after, as the comparator sees it
* Calibration removes the part common to both levels; their difference is what stays.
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
