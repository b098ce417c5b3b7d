buf_ac: rrbuf follower with its track-phase load, loop gain over the input common mode
* The loop gain comes from a series voltage injection in the feedback path: Vinj (0 V at DC, 1 V AC) from out to
* inn, so the loop is closed at DC and in any transient (out = inp = CM). inn is a gate, so no current flows back
* through the injection and T = -v(out)/v(inn) is the loop gain with the real load (trackload: tgsw, the bus
* switches, the array, topsw, vcm and bias) at the real operating point.
* At each CM from 0.1 V to VDD-0.1 V in 0.1 V steps: UGF and phase margin of T, the second stage's gain
* (v(out)/v(b), b = the gate of the output nmos, at 1 Hz), the DC loop gain and the tracking delay
* tau = 1/(2 pi UGF). The mid-range UGF is the one at the grid point at or just below VDD/2 (1.6 V at 3.3 V,
* 1.3 V at 2.7 V, 1.8 V at 3.6 V); ugf_dev_pct is the largest |UGF(CM)/UGF(mid) - 1| over the sweep.
* The sweep starts at mid-range, walks down to 0.1 V and then up from mid-range to VDD-0.1 V.
.include trackload.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefs vrefs 0 {vref}
Rref  vrefs vref 1
* ibias: 10 uA from avdd into the bias block's diode
Iib   avdd ibias 10u
Xvmid vref vmid 0 vmid
* track: trk and smp held at dvdd
Vtrk  trk 0 {dvdd}
Vsmp  smp 0 {dvdd}

* the input CM, altered by the sweep below
.param cm=1.6
Vin   inp 0 dc {cm}
Xbuf  inp inn out ib_buf avdd 0 rrbuf
Xload out vmid vref ibias trk smp 0 ib_buf top vcm dvdd avdd 0 trackload
Vinj  inn out dc 0 ac 1

.control
set num_threads=1
* solver aids: the configuration's rshunt=1e12 (1 pS from every node to ground); where gmin and source stepping
* fail, a transient operating point (optran) of 10 us, which settles vmid's 1.1 us filter to 0.1 mV, with the loop
* closed as at DC. No supply ramp: ngspice-45's optran with a ramp time leaves every current source at zero
* (ibias would be dead; doc/design-notes.md). vntol 1e-5 V and chgtol 1e-15 C, as in the adc bench: with the
* defaults the transient operating point stopped ('timestep too small') at CM 1.9 V at slow.
option vntol=1e-5 chgtol=1e-15
optran 1 1 1 10n 10u 0
let vs = @vavdd[dc]
* index of the mid-range point: CM = 0.1 (k + 1) at or just below VDD/2; last point at VDD-0.1
let kmid = floor(vs/0.2 + 1e-6) - 1
let kmax = floor((vs - 0.1)/0.1 + 1e-6) - 1
set kmidv = "$&kmid"
set kmaxv = "$&kmax"
set umid = 0
set maxdev = 0
set pmmin = 180
set dcmin = 1000
* the walk: mid-range first (its UGF is the reference), down to 0.1 V, then up from mid-range
set kv = $kmidv
set dir = -1
set donev = 0
while $donev < 1
  let cmv = 0.1*($kv + 1)
  set cms = "$&cmv"
  alter vin dc = $cms
  ac dec 20 1 1g
  let cm = 0.1*($kv + 1)
  let t = -v(out)/v(inn)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let a2 = db(v(out)/v(xbuf.b))
  meas ac ugf when tdb=0
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  let a2dc = a2[0]
  let dcg = tdb[0]
  let umhz = ugf/1e6
  let tau = 1e9/(2*pi*ugf)
  if $kv = $kmidv
    set umid = "$&ugf"
  end
  let dev = abs(ugf/$umid - 1)*100
  let tagi = floor(cm + 1e-6)
  let tagf = floor(10*(cm - tagi) + 0.5)
  set ti = "$&tagi"
  set tf = "$&tagf"
  echo "ugf_mhz_{$ti}v{$tf} = $&umhz"
  echo "tau_ns_{$ti}v{$tf} = $&tau"
  echo "pm_deg_{$ti}v{$tf} = $&pm"
  echo "a2_db_{$ti}v{$tf} = $&a2dc"
  echo "dc_gain_db_{$ti}v{$tf} = $&dcg"
  if $kv = 0
    echo "a2_low_db = $&a2dc"
  end
  if $kv = $kmaxv
    echo "a2_high_db = $&a2dc"
  end
  if dev > $maxdev
    set maxdev = "$&dev"
  end
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  if cm < 2.4 + 1e-6
    if dcg < $dcmin
      set dcmin = "$&dcg"
    end
  end
  * next point: down to k = 0, then from mid-range + 1 up to kmax
  if $dir < 0
    if $kv = 0
      set dir = 1
      let kn = $kmidv + 1
    else
      let kn = $kv - 1
    end
  else
    let kn = $kv + 1
  end
  set kv = "$&kn"
  if $kv > $kmaxv
    set donev = 1
  end
end
let ugfmid = $umid/1e6
echo "ugf_mid_mhz = $&ugfmid"
echo "ugf_dev_pct = $maxdev"
echo "pm_deg = $pmmin"
echo "dc_gain_db_min = $dcmin"
.endc
.end
