blk_inmux: input multiplexer, on resistance, off leakage and break-before-make
vdv  dvdd 0 {dvdd}
vav  avdd 0 {vdd}

* on resistance: each path's input swept, out held 1 mV below it
vs1  s1 0 0
vo1  s1 o1m 1m
vm1  m1 0 {vref/2}
x1   s1 m1 0 o1m dvdd avdd 0 inmux
vs2  s2 0 0
vo2  s2 o2m 1m
vi2  i2 0 {vref/2}
x2   i2 s2 dvdd o2m dvdd avdd 0 inmux

* off path: cal high, vin at 2.5 V, out at vmid
vi3  i3 0 2.5
vm3  m3 0 {vref/2}
x3   i3 m3 dvdd m3 dvdd avdd 0 inmux

* break-before-make
* vmid sits behind its own source's 50 kOhm and 45 pF, and out carries 0.5 pF, an estimate of rrbuf's input.
* Any overlap on the rising cal edge passes vin's current into vmid and shows in q_vin_rise_fc.
vcs  cs 0 pwl(0 0 50n 0 50.2n {dvdd} 150n {dvdd} 150.2n 0)
rcs  cs cal 500
vin4 vs4 0 2.5
rin4 vs4 vin4 1k
vmd4 vm4 0 {vref/2}
rmd4 vm4 vmid4 50k
cmd4 vmid4 0 45p
x4   vin4 vmid4 cal out4 dvdd avdd 0 inmux
cout out4 0 0.5p
.control
set num_threads=1
dc vs1 0 2.5 0.05
let ron_vin = 1m/abs(i(vo1))
let ron_vin_max_kohm = vecmax(ron_vin)/1e3
let ron_vin_min_kohm = vecmin(ron_vin)/1e3
print ron_vin_max_kohm ron_vin_min_kohm
* the vmid path only ever carries vmid; its Ron over the range is shown for completeness
dc vs2 0 2.5 0.05
let ron_vmid = 1m/abs(i(vo2))
let ron_vmid_max_kohm = vecmax(ron_vmid)/1e3
print ron_vmid_max_kohm
op
let ioff_pa = abs(i(vi3))*1e12
print ioff_pa
tran 0.02n 250n

* gate gaps, > 0 without overlap: the opening path's last gate 0.3 V short of conduction to the closing path's first
* gate within 0.3 V of it, pmos against 2.5 V, the highest level either path carries
let h = 2.5-0.3
* cal rises at 50 ns: vin path (vp, vn) opens, then vmid path (mp, mn) closes
meas tran e1 when v(x4.vn)=0.3 fall=1 td=40n
meas tran e1p when v(x4.vp)=$&h rise=1 td=40n
meas tran e2 when v(x4.mp)=$&h fall=1 td=40n
meas tran e2n when v(x4.mn)=0.3 rise=1 td=40n
* cal falls at 150 ns: vmid path opens, then vin path closes
meas tran f1 when v(x4.mn)=0.3 fall=1 td=140n
meas tran f1p when v(x4.mp)=$&h rise=1 td=140n
meas tran f2 when v(x4.vp)=$&h fall=1 td=140n
meas tran f2n when v(x4.vn)=0.3 rise=1 td=140n
meas tran q_r integ i(vin4) from=45n to=100n
meas tran t_set when v(out4)=2.499 rise=1 td=150n
let gap_cal_rise_ns = (min(e2,e2n) - max(e1,e1p))*1e9
let gap_cal_fall_ns = (min(f2,f2n) - max(f1,f1p))*1e9
let q_vin_rise_fc = -q_r*1e15
let settle_1mv_ns = (t_set-150.1n)*1e9
print gap_cal_rise_ns gap_cal_fall_ns q_vin_rise_fc settle_1mv_ns
.endc
.end
