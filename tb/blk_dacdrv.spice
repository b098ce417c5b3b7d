blk_dacdrv: bottom-plate drivers of the MSB and the LSB
.include ../analog/trkbuf.spice

* supplies, the bus behind 50 Ohm, controls at dvdd level behind 500 Ohm with 0.2 ns edges
* Track (bot = bus) to 100 ns, then trk falls with bit = 1 (to vref), bit falls at 200 ns (to avss), bit rises at
* 300 ns (to vref) and trk rises at 400 ns (back to the bus).
vdv  dvdd 0 {dvdd}
vav  avdd 0 {vdd}
vrs  vrs  0 {vref}
rrs  vrs  vref 1
vbs  bss  0 1.0
rbs  bss  bus 50
vtp  tp   0 1.25
vtk  tks  0 pwl(0 {dvdd} 100n {dvdd} 100.2n 0 400n 0 400.2n {dvdd})
rtk  tks  trk 500
vbt  bts  0 pwl(0 {dvdd} 200n {dvdd} 200.2n 0 300n 0 300.2n {dvdd} 450n {dvdd} 450.2n 0)
rbt  bts  bit 500

* the shared trk shifter and buffer
xtrk trk trkb dvdd avdd 0 trkbuf

* drivers under test
* Each drives its own bit's units with the top plate held at 1.25 V. The whole bit capacitance is the load: the
* array's series capacitance, which lowers the real load, is left out.
x9 bot9 bus vref bit trkb dvdd avdd 0 dacdrv n=512
x0 bot0 bus vref bit trkb dvdd avdd 0 dacdrv n=1
* the array itself, so that signoff supplies it as a cell: the other bits' plates sit at 0
xac tp bot9 0 0 0 0 0 0 0 0 bot0 0 cdac

* the other nine drivers on trkb, on a bus of their own so that their bit caps do not load the msb's bus
rbx  bss  busx 50
x8 bot8 busx vref 0 trkb dvdd avdd 0 dacdrv n=256
x7 bot7 busx vref 0 trkb dvdd avdd 0 dacdrv n=128
x6 bot6 busx vref 0 trkb dvdd avdd 0 dacdrv n=64
x5 bot5 busx vref 0 trkb dvdd avdd 0 dacdrv n=32
x4 bot4 busx vref 0 trkb dvdd avdd 0 dacdrv n=16
x3 bot3 busx vref 0 trkb dvdd avdd 0 dacdrv n=8
x2 bot2 busx vref 0 trkb dvdd avdd 0 dacdrv n=4
x1 bot1 busx vref 0 trkb dvdd avdd 0 dacdrv n=2
xd botd busx vref 0 trkb dvdd avdd 0 dacdrv n=1
c8 bot8 0 1.62p
c7 bot7 0 809f
c6 bot6 0 404f
c5 bot5 0 202f
c4 bot4 0 101f
c3 bot3 0 51f
c2 bot2 0 25f
c1 bot1 0 13f
cd botd 0 6.3f

.control
set num_threads=1
save v(bot9) v(bot0) v(bit) v(trk) v(trkb) v(avdd) i(vrs) v(x9.grp) v(x9.ggn) v(x9.gbn) v(x9.gbp) v(x0.grp) v(x0.ggn) v(x0.gbn) v(x0.gbp)
tran 0.02n 500n
let av = v(avdd)
let vh = 2.5-0.3
let vr = 2.5
* msb: to vref after bit rises at 300 ns, 0 to vref
meas tran a80 when v(bot9)=2.0 cross=3
meas tran a95 when v(bot9)=2.375 cross=3
meas tran a50 when v(bot9)=1.25 cross=3
meas tran b20 when v(bot9)=0.5 fall=1
meas tran b05 when v(bot9)=0.125 fall=1
meas tran b50 when v(bot9)=1.25 fall=1
* msb: to the bus (1.0 V) after trk rises at 400 ns
meas tran c80 when v(bot9)=1.3 fall=2
meas tran c95 when v(bot9)=1.075 fall=2
meas tran c50 when v(bot9)=1.75 fall=2
* gaps: bit rise, bit fall, trk fall, trk rise
* Read 0.3 V short of conduction: nmos gates 0.3 V over avss, pmos gates 0.3 V under vref (the highest source
* either pmos sees). An overlap would also show as charge from vref while bot falls to avss.
meas tran g1 when v(x9.ggn)=0.3 fall=1 td=250n
meas tran g2 when v(x9.grp)=$&vh fall=1 td=250n
meas tran g3 when v(x9.grp)=$&vh rise=1 td=150n
meas tran g4 when v(x9.ggn)=0.3 rise=1 td=150n
meas tran g5 when v(x9.gbn)=0.3 fall=1 td=50n
meas tran g5p when v(x9.gbp)=$&vh rise=1 td=50n
meas tran g6 when v(x9.grp)=$&vh fall=1 td=50n
meas tran g7 when v(x9.grp)=$&vh rise=1 td=350n
meas tran g8 when v(x9.gbp)=$&vh fall=1 td=350n
meas tran g8n when v(x9.gbn)=0.3 rise=1 td=350n
meas tran q_ref_fall integ i(vrs) from=200n to=260n
* lsb
meas tran l80 when v(bot0)=2.0 cross=3
meas tran l95 when v(bot0)=2.375 cross=3
meas tran m20 when v(bot0)=0.5 fall=1
meas tran m05 when v(bot0)=0.125 fall=1
meas tran h1 when v(x0.ggn)=0.3 fall=1 td=250n
meas tran h2 when v(x0.grp)=$&vh fall=1 td=250n
meas tran h3 when v(x0.grp)=$&vh rise=1 td=150n
meas tran h4 when v(x0.ggn)=0.3 rise=1 td=150n
let msb_tau_ref_ns = (a95-a80)/log(4)*1e9
let msb_tau_gnd_ns = (b05-b20)/log(4)*1e9
let msb_tau_bus_ns = (c95-c80)/log(4)*1e9
let msb_dly_ref_ns = (a50-300.1n)*1e9
let msb_dly_gnd_ns = (b50-200.1n)*1e9
let msb_dly_bus_ns = (c50-400.1n)*1e9
let lsb_tau_ref_ns = (l95-l80)/log(4)*1e9
let lsb_tau_gnd_ns = (m05-m20)/log(4)*1e9
let gap_gnd_ref_ns = (g2-g1)*1e9
let gap_ref_gnd_ns = (g4-g3)*1e9
let gap_bus_ref_ns = (g6-max(g5,g5p))*1e9
let gap_ref_bus_ns = (min(g8,g8n)-g7)*1e9
let lsb_gap_gnd_ref_ns = (h2-h1)*1e9
let lsb_gap_ref_gnd_ns = (h4-h3)*1e9
let q_ref_fall_pc = -q_ref_fall*1e12
print msb_tau_ref_ns msb_tau_gnd_ns msb_tau_bus_ns lsb_tau_ref_ns lsb_tau_gnd_ns
print msb_dly_ref_ns msb_dly_gnd_ns msb_dly_bus_ns
print gap_gnd_ref_ns gap_ref_gnd_ns gap_bus_ref_ns gap_ref_bus_ns lsb_gap_gnd_ref_ns lsb_gap_ref_gnd_ns q_ref_fall_pc
.endc
.end
