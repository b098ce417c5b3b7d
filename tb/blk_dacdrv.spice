* blk_dacdrv: bottom-plate driver of the MSB (n = 512) and of the LSB (n = 1), each into its own bit's units with
* the top plate held at 1.25 V (the whole bit capacitance as load: the array's series capacitance, which lowers
* the real load, is left out). The bus is an ideal follower at 1.0 V behind 50 Ohm; vref is 2.5 V behind 1 Ohm.
* Sequence: track (bot = bus) to 100 ns; trk falls with bit = 1 (bot to vref); bit falls at 200 ns (to avss);
* bit rises at 300 ns (to vref); trk rises at 400 ns (back to the bus). Controls are DVDD squares behind 500 Ohm
* with 0.2 ns edges.
* Figures: tau of each path from the exponential tail (t95 - t80 of the move, / ln 4); delay from the control
* edge to 50 % of the move; break-before-make gaps (ns, > 0 = no overlap) between one path's last gate passing
* 0.3 V short of conduction and the next path's first gate coming within 0.3 V of it (nmos gates 0.3 V over
* avss; pmos gates 0.3 V under vref, the highest source either pmos sees); the charge vref gives
* while the bottom plate falls to avss (an overlap would show as charge from vref).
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
x9 bot9 bus vref bit trk dvdd avdd 0 dacdrv n=512
x0 bot0 bus vref bit trk dvdd avdd 0 dacdrv n=1
xc9 tp bot9 cdac_u512
xc0 tp bot0 cdac_u1
.control
set num_threads=1
save v(bot9) v(bot0) v(bit) v(trk) v(avdd) i(vrs) v(x9.grp) v(x9.ggn) v(x9.gbn) v(x9.gbp) v(x0.grp) v(x0.ggn) v(x0.gbn) v(x0.gbp)
tran 0.02n 500n
let av = v(avdd)
let vh = 2.5-0.3
let vr = 2.5
* MSB: to vref after bit rises (300 ns): 0 -> vref
meas tran a80 when v(bot9)=2.0 cross=3
meas tran a95 when v(bot9)=2.375 cross=3
meas tran a50 when v(bot9)=1.25 cross=3
meas tran b20 when v(bot9)=0.5 fall=1
meas tran b05 when v(bot9)=0.125 fall=1
meas tran b50 when v(bot9)=1.25 fall=1
* to the bus (1.0 V) after trk rises (400 ns): 2.5 -> 1.0
meas tran c80 when v(bot9)=1.3 fall=2
meas tran c95 when v(bot9)=1.075 fall=2
meas tran c50 when v(bot9)=1.75 fall=2
* gaps: bit rise (avss off, then vref on), bit fall (vref off, then avss on), trk fall (bus off, then vref on),
* trk rise (vref off, then bus on)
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
* LSB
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
