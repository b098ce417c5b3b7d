buf_step: rrbuf follower with its track-phase load, small steps in every CM region, and vcm's recovery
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

* the input through 1 kOhm: six CM levels, each a block of 1.6 us (0.3 us ramp to the level, +20 mV at
* 0.8 us, back at 1.2 us), then 0.1 V to 2.4 V and back in track
.param e=2n
.param l5={vdd-0.2}
Vsrc  src 0 pwl(
+ 0 0.2 0.8u 0.2 {0.8u+e} 0.22 1.2u 0.22 {1.2u+e} 0.2
+ 1.6u 0.2 1.9u 0.7 2.4u 0.7 {2.4u+e} 0.72 2.8u 0.72 {2.8u+e} 0.7
+ 3.2u 0.7 3.5u 1.25 4.0u 1.25 {4.0u+e} 1.27 4.4u 1.27 {4.4u+e} 1.25
+ 4.8u 1.25 5.1u 1.9 5.6u 1.9 {5.6u+e} 1.92 6.0u 1.92 {6.0u+e} 1.9
+ 6.4u 1.9 6.7u 2.4 7.2u 2.4 {7.2u+e} 2.42 7.6u 2.42 {7.6u+e} 2.4
+ 8.0u 2.4 8.3u {l5} 8.8u {l5} {8.8u+e} {l5+0.02} 9.2u {l5+0.02} {9.2u+e} {l5}
+ 9.6u {l5} 9.9u 0.1 11.0u 0.1 {11.0u+e} 2.4 12.5u 2.4 {12.5u+e} 0.1 14.0u 0.1)
Rsrc  src inp 1k

.nodeset v(out)=0.2 v(inp)=0.2 v(xload.bus)=0.2

* nodesets: the buffer at CM 0.2 V, the load in track
* The buffer's levels are its tt operating point, against avdd where they follow it. With only the three nodes
* above, Newton, gmin and source stepping ended on NaN at every node at slow with the Miller fault planted.
.nodeset v(xbuf.f1)={vdd-0.215} v(xbuf.f2)={vdd-0.215} v(xbuf.nr)={vdd-0.31} v(xbuf.n7)={vdd-0.58}
+ v(xbuf.a)={vdd-0.61} v(xbuf.ca)={vdd-0.61} v(xbuf.xp)={vdd-0.6} v(xbuf.vbp2)={vdd-0.975} v(xbuf.vabp)={vdd-1.66}
+ v(xbuf.r)={vdd-0.003} v(xbuf.xr)={vdd-0.001}
.nodeset v(xbuf.ps)=0.902 v(xbuf.z)=0.441 v(xbuf.ns)=0 v(xbuf.nz)=0 v(xbuf.nzr)=0 v(xbuf.g1)=0.217
+ v(xbuf.g2)=0.217 v(xbuf.n7b)=0.72 v(xbuf.b)=0.683 v(xbuf.cb)=0.683 v(xbuf.nb)=0.769 v(xbuf.vbn2)=0.985
+ v(xbuf.vabn)=1.54 v(xbuf.xn)=0.648
.param track_b9=0
.include track_nodesets.spice
Xbuf  inp out out ib_buf avdd 0 rrbuf
Xload out vmid vref ibias trk smp 0 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload

.tran 0.5n 14u 0 4n
.save v(out) v(vcm) v(inp)

.control
set num_threads=1
* solver aid for the initial operating point: the configuration's rshunt=1e12 with the nodesets above
run

* small steps: up at tu, down at tu + 0.4 us, one pair per 1.6 us block
foreach blk 0 1 2 3 4 5
  let tu = 0.8u + $blk*1.6u
  let td = tu + 0.4u
  let tue = td - 40n
  let tdend = td + 0.36u
  let tde = td + 0.4u
  meas tran fu avg v(out) from=$&tue to=$&td
  meas tran pu max v(out) from=$&tu to=$&td
  meas tran fd avg v(out) from=$&tdend to=$&tde
  meas tran pd min v(out) from=$&td to=$&tdend
  echo "buf_step_edge $blk up $&fu $&pu"
  echo "buf_step_edge $blk down $&fd $&pd"
end

* vcm after the large steps (up at 11.0 us, down at 12.5 us)
meas tran vfu avg v(vcm) from=12.4u to=12.5u
meas tran vmaxu max v(vcm) from=11.0u to=12.5u
meas tran vminu min v(vcm) from=11.0u to=12.5u
meas tran tmaxu max_at v(vcm) from=11.0u to=12.5u
meas tran tminu min_at v(vcm) from=11.0u to=12.5u
meas tran vfd avg v(vcm) from=13.9u to=14.0u
meas tran vmaxd max v(vcm) from=12.5u to=14.0u
meas tran vmind min v(vcm) from=12.5u to=14.0u
meas tran tmaxd max_at v(vcm) from=12.5u to=14.0u
meas tran tmind min_at v(vcm) from=12.5u to=14.0u
echo "buf_step_vcm up $&vfu $&vmaxu $&vminu $&tmaxu $&tminu"
echo "buf_step_vcm down $&vfd $&vmaxd $&vmind $&tmaxd $&tmind"
.endc
.end
