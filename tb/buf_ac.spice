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

* the pin's source, 1 kOhm, through the input multiplexer as in sar_analog
Vin   pin 0 dc 1.6
Rsrc  pin ain 1k
Xmux  ain vmid 0 inp dvdd avdd 0 inmux
* the multiplexer's logic with cal low: without these levels each operating point took twice the iterations
.nodeset v(xmux.xlv.inb)={dvdd} v(xmux.xlv.x)=0 v(xmux.xlv.xb)={vdd} v(xmux.c)=0 v(xmux.cb)={vdd}
+ v(xmux.mreq)=0 v(xmux.mp)={vdd} v(xmux.mn)=0 v(xmux.vreq)={vdd} v(xmux.v1)={vdd} v(xmux.vp)=0 v(xmux.vn)={vdd}
Xbuf  inp inn out ib_buf avdd 0 rrbuf
Xload out vmid vref ibias trk smp 0 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload

* loop gain by double injection at the break between out and inn
* Vinj and Iinj are 0 at DC, so the loop stays closed at the operating point. One AC analysis injects the voltage,
* a second the current, and the two return ratios give the loop gain whatever the impedances on either side.
Vinj  inn out dc 0 ac 1
Iinj  0 out dc 0 ac 0

* quiescent current: copies of the output devices at their bias
* The copies' gates and drains follow a, b and out through unity-gain controlled sources, so that they load none of
* them; device probes would not reach inside the extracted core.
Eqa   qa  0 xbuf.a 0 1
Eqb   qb  0 xbuf.b 0 1
Eqo   qo  0 out    0 1
Vqp   qo  qdp 0
Vqn   qdn qo  0
Xqp   qdp qa avdd avdd sg13_hv_pmos w=480u l=0.4u ng=48
Xqn   qdn qb 0    0    sg13_hv_nmos w=240u l=0.6u ng=24

* the track state's logic levels with every bit low
.param track_b9=0
.include track_nodesets.spice

* the AC points' start: the DC sweep's solution, passed in by the control block
* ngspice keeps no solution between analyses and reads nodesets only with the netlist, so the values are
* parameters, set by alterparam before a reset. The DC sweep itself runs with warm at 0 and sees none of them.
.param warm=0 warm1=0 warm2=0 warm3=0 warm4=0 warm5=0 warm6=0 warm7=0 warm8=0 warm9=0 warm10=0 warm11=0 warm12=0
+ warm13=0 warm14=0 warm15=0 warm16=0 warm17=0 warm18=0 warm19=0 warm20=0 warm21=0 warm22=0 warm23=0 warm24=0
+ warm25=0 warm26=0 warm27=0 warm28=0 warm29=0 warm30=0 warm31=0 warm32=0 warm33=0 warm34=0 warm35=0 warm36=0
+ warm37=0 warm38=0 warm39=0 warm40=0 warm41=0 warm42=0 warm43=0 warm44=0 warm45=0 warm46=0 warm47=0
.if (warm == 1)
.nodeset v(xbuf.ps)={warm1} v(xbuf.ns)={warm2} v(xbuf.z)={warm3} v(xbuf.r)={warm4} v(xbuf.nr)={warm5}
+ v(xbuf.f1)={warm6} v(xbuf.f2)={warm7} v(xbuf.n7)={warm8} v(xbuf.n7b)={warm9} v(xbuf.g1)={warm10}
+ v(xbuf.g2)={warm11} v(xbuf.a)={warm12} v(xbuf.b)={warm13} v(xbuf.nb)={warm14} v(xbuf.vbp2)={warm15}
+ v(xbuf.vbn2)={warm16} v(xbuf.vabn)={warm17} v(xbuf.vabp)={warm18} v(xbuf.xn)={warm19} v(xbuf.xp)={warm20}
+ v(xbuf.ca)={warm21} v(xbuf.cb)={warm22} v(ib_buf)={warm23} v(out)={warm24} v(inn)={warm25} v(ibias)={warm26}
+ v(xload.ib_cmp)={warm27} v(xload.ib_vcm)={warm28} v(xload.xvcm.a)={warm29} v(xload.xvcm.nd)={warm30}
+ v(xload.xvcm.b)={warm31} v(vcm)={warm32} v(top)={warm33} v(vmid)={warm34} v(vref)={warm35} v(xload.bus)={warm36}
+ v(xload.bot0)={warm37} v(xload.bot1)={warm38} v(xload.bot2)={warm39} v(xload.bot3)={warm40} v(xload.bot4)={warm41}
+ v(xload.bot5)={warm42} v(xload.bot6)={warm43} v(xload.bot7)={warm44} v(xload.bot8)={warm45} v(xload.bot9)={warm46}
+ v(xload.botd)={warm47}
.endif

.control
set num_threads=1
* solver aids: where gmin and source stepping fail, a transient operating point of 10 us with the loop closed,
* which settles vmid's 1.1 us filter. No supply ramp: ngspice-45's optran with a ramp time leaves every current
* source at zero. vntol and chgtol are tightened because with the defaults that transient stopped at slow.
option vntol=1e-5 chgtol=1e-15
optran 1 1 1 10n 10u 0
setplot const
let vs = @vavdd[dc]

* base points, 0.1 V apart from 0.1 V to VDD-0.1 V
* The mid-range point, the reference of the UGF spread, is the grid point at or just below VDD/2.
let nbase = floor((vs - 0.1)/0.1 + 1e-6)
let base = 0.1*(vector(nbase) + 1)
let ctop = base[nbase - 1]
let cmid = 0.1*floor(vs/0.2 + 1e-6)
let kmid = floor(cmid/0.1 + 0.5) - 1
echo "buf_ac_mid_v $&cmid"

* the start's nodes, in the order of warm1, warm2, ...
set nodes = ( xbuf.ps xbuf.ns xbuf.z xbuf.r xbuf.nr xbuf.f1 xbuf.f2 xbuf.n7 xbuf.n7b xbuf.g1 xbuf.g2 xbuf.a xbuf.b )
set nodes = ( $nodes xbuf.nb xbuf.vbp2 xbuf.vbn2 xbuf.vabn xbuf.vabp xbuf.xn xbuf.xp xbuf.ca xbuf.cb )
set nodes = ( $nodes ib_buf out inn ibias xload.ib_cmp xload.ib_vcm xload.xvcm.a xload.xvcm.nd xload.xvcm.b )
set nodes = ( $nodes vcm top vmid vref xload.bus xload.bot0 xload.bot1 xload.bot2 xload.bot3 xload.bot4 )
set nodes = ( $nodes xload.bot5 xload.bot6 xload.bot7 xload.bot8 xload.bot9 xload.botd )

* one DC sweep in 10 mV steps, each point from the last
* Only its first point solves from zero by gmin stepping, about 1300 Newton iterations. From the sweep's solution
* and the logic levels an AC point's operating point converges in about 32.
save $nodes
dc vin 0.1 $&ctop 0.01
set dcplot = $curplot
setplot const

* loop gain at each point: the base points, then 10 mV steps through the windows that they pick
let npts = nbase
let pts = vector(10*nbase)
let bu = vector(nbase)
let bp = vector(nbase)
let j = 0
while j < nbase
  let pts[j] = base[j]
  let j = j + 1
end
let loaded = 0
let j = 0
while j < npts
  let cm = pts[j]
  set cmv = $&cm

  * start
  * A base point starts from the sweep at its own CM. The nodesets stay until the next reset, so one reset serves
  * three fine points: it loads the solution 10 mV above the first, and the next two start from it as well.
  if (j < nbase) | (abs(cm - loaded) > 0.0105)
    let loaded = cm
    if j >= nbase
      let loaded = cm + 0.01
    end
    let idx = floor((loaded - 0.1)/0.01 + 0.5)
    setplot $dcplot
    let m = 0
    foreach node $nodes
      let m = m + 1
      let x = v($node)[idx]
      set mm = $&m
      alterparam warm$mm = $&x
    end
    alterparam warm = 1
    reset
    option vntol=1e-5 chgtol=1e-15
    optran 1 1 1 10n 10u 0
    * keepopinfo keeps the operating point that ac solves as the plot just before the AC plot, where the
    * quiescent currents are read.
    option keepopinfo
    * KLU halves each AC analysis against Sparse. The sweep's start from zero keeps Sparse: there KLU's gmin
    * stepping took another path, which at slow fell through to the transient operating point.
    option klu
    save out inn xbuf.b vqp#branch vqn#branch vinj#branch
  end
  alter vin dc = $cmv
  setplot const

  * voltage injection, then current injection
  * The base points run from 1 Hz for the DC gain, the fine points from 1 MHz for the UGF and phase margin.
  if j < nbase
    set fstart = 1
  else
    set fstart = 1meg
  end
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 $fstart 1g
  set vplot = $curplot
  if j < nbase
    setplot previous
    let iq_p = 1e6*abs(i(vqp))
    let iq_n = 1e6*abs(i(vqn))
    set iqp = $&iq_p
    set iqn = $&iq_n
    setplot $vplot
    let a2 = db(v(out)/v(xbuf.b))
    let a2dc = a2[0]
    set a2v = $&a2dc
  end
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 $fstart 1g
  set iplot = $curplot

  * The raw responses go to the log, where bench/bufac.py takes the figures from them. The loop gain here only
  * picks the fine points' windows: T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v(out)/v(inn) under the voltage and
  * Ti = -(1 + i(vinj))/i(vinj) under the unit current into out.
  let tv = -{$vplot}.v(out)/{$vplot}.v(inn)
  let ti = -(1 + i(vinj))/i(vinj)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  set ugfv = $&ugf
  set pmv = $&pm

  * rows: the first frequency, then 1 MHz up
  let vo = {$vplot}.v(out)
  let vi = {$vplot}.v(inn)
  let ii = i(vinj)
  let nf = length(frequency)
  let k = 0
  while k < nf
    let f = frequency[k]
    let r1 = real(vo[k])
    let r2 = imag(vo[k])
    let r3 = real(vi[k])
    let r4 = imag(vi[k])
    let r5 = real(ii[k])
    let r6 = imag(ii[k])
    echo "buf_ac_gain $cmv $&f $&r1 $&r2 $&r3 $&r4 $&r5 $&r6"
    let k = k + 1
    if (k eq 1) & (j < nbase)
      let k = nf - 61
    end
  end
  if j < nbase
    echo "buf_ac_point $cmv $&ugf $&pm $a2v $iqp $iqn $vplot $iplot"
  else
    echo "buf_ac_fine $cmv $&ugf $&pm $vplot $iplot"
  end
  setplot const
  if j < nbase
    let bu[j] = $ugfv
    let bp[j] = $pmv
  end
  let j = j + 1

  * windows
  * An interval between two base points is stepped at 10 mV where a hand-over may hide a UGF peak or the least
  * phase margin: where its UGFs differ by more than 2 % of the mid-range UGF, beside a base point that stands at
  * least 0.5 % of it above or below both neighbours, where both its ends stand so far above or below both points
  * beyond them (a peak between the two), and on either side of the base point of least phase margin.
  if j eq nbase
    let umid = bu[kmid]
    let step = 0.02*umid
    let rise = 0.005*umid
    let window = 0*vector(nbase - 1)
    let k = 0
    while k < nbase - 1
      if abs(bu[k + 1] - bu[k]) > step
        let window[k] = 1
      end
      let k = k + 1
    end
    let k = 1
    while k < nbase - 1
      let left = bu[k] - bu[k - 1]
      let right = bu[k] - bu[k + 1]
      if ((left >= rise) & (right >= rise)) | ((left <= -rise) & (right <= -rise))
        let window[k - 1] = 1
        let window[k] = 1
      end
      let k = k + 1
    end
    let k = 1
    while k < nbase - 2
      let ends = bu[k, k + 1]
      let beyond = vector(2)
      let beyond[0] = bu[k - 1]
      let beyond[1] = bu[k + 2]
      if (vecmin(ends) - vecmax(beyond) >= rise) | (vecmin(beyond) - vecmax(ends) >= rise)
        let window[k] = 1
      end
      let k = k + 1
    end
    let kpm = 0
    let k = 1
    while k < nbase
      if bp[k] < bp[kpm]
        let kpm = k
      end
      let k = k + 1
    end
    if kpm > 0
      let window[kpm - 1] = 1
    end
    if kpm < nbase - 1
      let window[kpm] = 1
    end
    let k = 0
    while k < nbase - 1
      if window[k] > 0
        let s = 1
        while s < 10
          let pts[npts] = base[k] + 0.01*s
          let npts = npts + 1
          let s = s + 1
        end
      end
      let k = k + 1
    end
  end
end
.endc
.end
