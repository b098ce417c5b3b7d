model bench: the comparator's noise with its preamplifier balanced and the latch in reset
* The comparator with its references and neighbours, its input moved to where the preamplifier's outputs balance.
* noise_run.spice, written for each run next to this deck, holds the models.
.include noise_run.spice
.param supply_from=1 supply_ramp=1n

* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u
* ngspice's KLU breaks .noise
.options sparse
Xbias ibias ib_buf ib_cmp ib_vcm avdd 0 bias
XMbl ib_buf ib_buf avdd avdd sg13_hv_pmos w=8u l=2u ng=2
Xvmid vref vmid 0 vmid
Xvcm vmid vcm ib_vcm avdd 0 vcm
Vinp inp 0 dc 1.2 ac 1
Vck ck 0 dc 0
Vcal cal 0 dc 0
Vt4 t4 0 dc {dvdd}
Vt3 t3 0 dc 0
Vt2 t2 0 dc 0
Vt1 t1 0 dc 0
Vt0 t0 0 dc 0
Xcmp inp vcm ck cal t4 t3 t2 t1 t0 q ib_cmp dvdd avdd 0 sacomp

.control
* inp at vcm, then moved by one secant step to where the preamplifier's outputs balance; vectors do not cross
* plots, so values pass through shell variables
op
let vc = v(vcm)
set vc = "$&vc"
alter vinp dc = vc
op
let d0 = v(xcmp.dm) - v(xcmp.dp)
set d0 = "$&d0"
let vt = ($vc) + 1e-3
alter vinp dc = vt
op
let d1 = v(xcmp.dm) - v(xcmp.dp)
let vt = ($vc) - ($d0) * 1e-3 / (d1 - ($d0))
alter vinp dc = vt
op
let dd = v(xcmp.dm) - v(xcmp.dp)
echo "preamp_balance_v = $&dd"
noise v(xcmp.dm, xcmp.dp) vinp dec 20 6 1e11
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
