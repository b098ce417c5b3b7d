blk_track: tracking time constant of the sampling path at 0.1, 1.25, 1.6 and 2.4 V
* rshunt lets the operating point converge at -40 C, where the floating nodes of the drivers' three-high pmos
* stacks leave Newton without a slope.
.options rshunt=1e12
.include trackload.spice
vdv  dvdd 0 {dvdd}
vav  avdd 0 {vdd}
vrf  vref 0 {vref}
vmd  vmid 0 {vref/2}
iib  avdd ibias 10u
* rrbuf's bias pin stand-in: a diode-connected pmos as rrbuf has, so that ib_buf sits where it will
xbp  ib_buf ib_buf avdd avdd sg13_hv_pmos w=8u l=2u ng=2

* a 10 mV step with a 0.1 ns edge into the real track load (x1) and into the same switch path with its top plate
* on an ideal vcm (x2, the switches and the array alone)
vlev lev 0 1.25
vstp out lev pwl(0 0 5n 0 5.1n 10m)
x1 out vmid vref ibias dvdd dvdd 0 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload
vcmi vcmi 0 {vref/2}
xtg2 out bus2 dvdd dvdd avdd 0 tgsw
x29 c9 bus2 vref 0 0 dvdd avdd 0 dacdrv n=512
x28 c8 bus2 vref 0 0 dvdd avdd 0 dacdrv n=256
x27 c7 bus2 vref 0 0 dvdd avdd 0 dacdrv n=128
x26 c6 bus2 vref 0 0 dvdd avdd 0 dacdrv n=64
x25 c5 bus2 vref 0 0 dvdd avdd 0 dacdrv n=32
x24 c4 bus2 vref 0 0 dvdd avdd 0 dacdrv n=16
x23 c3 bus2 vref 0 0 dvdd avdd 0 dacdrv n=8
x22 c2 bus2 vref 0 0 dvdd avdd 0 dacdrv n=4
x21 c1 bus2 vref 0 0 dvdd avdd 0 dacdrv n=2
x20 c0 bus2 vref 0 0 dvdd avdd 0 dacdrv n=1
x2d cd bus2 vref 0 0 dvdd avdd 0 dacdrv n=1
xac2 top2 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cd cdac
xts2 top2 vcmi dvdd dvdd avdd 0 topsw
.control
set num_threads=1
save v(top2) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cd) v(top) v(x1.bot9) v(x1.bot8) v(x1.bot7) v(x1.bot6) v(x1.bot5) v(x1.bot4) v(x1.bot3) v(x1.bot2) v(x1.bot1) v(x1.bot0) v(x1.botd)
let levels = vector(4)
let levels[0] = 0.1
let levels[1] = 1.25
let levels[2] = 2.4
let levels[3] = 1.6
let taus = vector(4)
let sws = vector(4)
let k = 0
while k < 4
  alter vlev dc = levels[k]
  tran 0.01n 35n

  * tau: the Elmore delay of the sampled charge, the integral of 1 - dQs(t)/dQs(end) from the step on, less half
  * the edge
  let qs = 512*v(x1.bot9) + 256*v(x1.bot8) + 128*v(x1.bot7) + 64*v(x1.bot6) + 32*v(x1.bot5) + 16*v(x1.bot4) + 8*v(x1.bot3) + 4*v(x1.bot2) + 2*v(x1.bot1) + v(x1.bot0) + v(x1.botd) - 1024*v(top)
  let q0 = qs[0]
  let nq = length(qs)
  let q1 = qs[nq-1]
  let f = (1 - (qs - q0)/(q1 - q0)) * (time ge 5n)
  let fi = integ(f)
  let taus[k] = (fi[nq-1] - 0.05n)*1e9
  let qs = 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0) + v(cd) - 1024*v(top2)
  let q0 = qs[0]
  let q1 = qs[nq-1]
  let f = (1 - (qs - q0)/(q1 - q0)) * (time ge 5n)
  let fi = integ(f)
  let sws[k] = (fi[nq-1] - 0.05n)*1e9
  let k = k + 1
end
let tau_0v1_ns = taus[0]
let tau_1v25_ns = taus[1]
let tau_2v4_ns = taus[2]
let tau_1v6_ns = taus[3]
let tau_max_ns = vecmax(taus)
let tau_change_ns = vecmax(taus) - vecmin(taus)
let sw_0v1_ns = sws[0]
let sw_1v25_ns = sws[1]
let sw_2v4_ns = sws[2]
let sw_1v6_ns = sws[3]
let sw_max_ns = vecmax(sws)
let sw_change_ns = vecmax(sws) - vecmin(sws)
print tau_0v1_ns tau_1v25_ns tau_2v4_ns tau_1v6_ns tau_max_ns tau_change_ns
print sw_0v1_ns sw_1v25_ns sw_2v4_ns sw_1v6_ns sw_max_ns sw_change_ns
.endc
.end
