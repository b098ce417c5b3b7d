zener_step: rrbuf's zener regulator loop, a step of the bias current with both pairs conducting
.include trackload.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefs vrefs 0 {vref}
Rref  vrefs vref 1
* ibias steps by 10 % and back, and with it every current in rrbuf, the zener's reference included
Iib   avdd ibias pwl(0 10u 1.5u 10u 1.502u 11u 3.5u 11u 3.502u 10u)
Xvmid vref vmid 0 vmid
* track: trk and smp held at dvdd
Vtrk  trk 0 {dvdd}
Vsmp  smp 0 {dvdd}

* both pairs conducting
Vsrc  src 0 dc 1.25
Rsrc  src inp 1k
.nodeset v(out)=1.25 v(inp)=1.25 v(xload.bus)=1.25
Xbuf  inp out out ib_buf avdd 0 rrbuf
Xload out vmid vref ibias trk smp 0 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload

.tran 1n 5.5u 0 2n
.save v(xbuf.ps) v(xbuf.ns)

.control
set num_threads=1
* solver aids as in buf_ac: a transient operating point in 10 ns steps where gmin and source stepping fail (with
* ngspice's default 100 ns steps it stopped at slow), and tighter vntol and chgtol
option vntol=1e-5 chgtol=1e-15
optran 1 1 1 10n 10u 0
run
let vz = v(xbuf.ps) - v(xbuf.ns)
* edges at 1.5 us and 3.5 us; final value over the 0.2 us before the next edge or the end
meas tran b1 avg vz from=1.3u to=1.5u
meas tran h1 max vz from=1.5u to=3.5u
meas tran l1 min vz from=1.5u to=3.5u
meas tran f1 avg vz from=3.3u to=3.5u
meas tran h2 max vz from=3.5u to=5.5u
meas tran l2 min vz from=3.5u to=5.5u
meas tran f2 avg vz from=5.3u to=5.5u
echo "zener_edge up $&b1 $&h1 $&l1 $&f1"
echo "zener_edge down $&f1 $&h2 $&l2 $&f2"
.endc
.end
