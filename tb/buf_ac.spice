buf_ac: rrbuf follower with its track-phase load, loop gain over the input common mode
.include trackload.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefs vrefs 0 {vref}
Rref  vrefs vref 1
* the macro's vref decoupling, as in sar_analog: without it the transient operating point stopped at vref
XCR1  vref 0 cap_cmim w=81.6u l=81.6u
XCR2  vref 0 cap_cmim w=81.6u l=81.6u
* ibias: 10 uA from avdd into the bias block's diode
Iib   avdd ibias 10u
Xvmid vref vmid 0 vmid
* track: trk and smp held at dvdd
Vtrk  trk 0 {dvdd}
Vsmp  smp 0 {dvdd}

Vin   inp 0 dc 1.6
Xbuf  inp inn out ib_buf avdd 0 rrbuf
Xload out vmid vref ibias trk smp 0 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload
* The loop is opened for AC by a series injection from out to inn, 0 V at DC, so it stays closed at the operating
* point and T = -v(out)/v(inn) is the loop gain with the real load at the real bias.
Vinj  inn out dc 0 ac 1

* quiescent current: copies of the output devices at their bias
* The copies' gates and drains follow a, b and out through unity-gain controlled sources, so that they load none of
* them; device probes would not reach inside the extracted core.
Eqa   qa  0 xbuf.a 0 1
Eqb   qb  0 xbuf.b 0 1
Eqo   qo  0 out    0 1
Vqp   qo  qdp 0
Vqn   qdn qo  0
Xqp   qdp qa avdd avdd sg13_hv_pmos w=320u l=0.4u ng=32
Xqn   qdn qb 0    0    sg13_hv_nmos w=120u l=0.45u ng=12

.control
set num_threads=1
* solver aids: where gmin and source stepping fail, a transient operating point of 10 us with the loop closed,
* which settles vmid's 1.1 us filter. No supply ramp: ngspice-45's optran with a ramp time leaves every current
* source at zero. vntol and chgtol are tightened because with the defaults that transient stopped at slow.
option vntol=1e-5 chgtol=1e-15
optran 1 1 1 10n 10u 0
* Each AC analysis solves its own operating point from scratch. keepopinfo keeps that solution as the plot just
* before the AC plot, and the quiescent currents are read there rather than from a second operating point of the
* whole load, which doubled the bench's time.
option keepopinfo
* only what the figures read
save out inn xbuf.b vqp#branch vqn#branch
let vs = @vavdd[dc]

* points, dense where either pair turns off
* The mid-range point, the reference of the UGF spread, is the 0.1 V grid point at or just below VDD/2.
let cmid = 0.1*floor(vs/0.2 + 1e-6)
compose low values 0.1 0.3 0.5 0.6 0.7 0.8 1.0
compose below values 0.9 0.7 0.6 0.5 0.4 0.3 0.1
let high = vs - below
let pts = vector(15)
let k = 0
while k < 7
  let pts[k] = low[k]
  let pts[k + 8] = high[k]
  let k = k + 1
end
let pts[7] = cmid
echo "buf_ac_mid_v $&cmid"

* loop gain at each point
foreach cmv $&pts
  alter vin dc = $cmv
  ac dec 20 1 1g
  set acplot = $curplot
  setplot previous
  let iq_p = 1e6*abs(i(vqp))
  let iq_n = 1e6*abs(i(vqn))
  set iqp = $&iq_p
  set iqn = $&iq_n
  setplot $acplot
  let t = -v(out)/v(inn)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let a2 = db(v(out)/v(xbuf.b))
  meas ac ugf when tdb=0
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  let a2dc = a2[0]
  let dcg = tdb[0]
  echo "buf_ac_point $cmv $&ugf $&pm $&dcg $&a2dc $iqp $iqn $curplot"
end
.endc
.end
