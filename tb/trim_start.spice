trim front end's start: the follower, its multiplexer and references without the track load's switches and array
* bench/trim.py writes trim_start_run.spice in the run folder: the models and leaves, and the control block that
* solves the operating point and writes every node for the front end's nodesets
.include trim_start_run.spice
.param supply_from=1 supply_ramp=1n
.include supplies.spice
* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u

* as in tb/trim_fe.spice: cal high, vmid through inmux to the follower, vin at 0.3 V through 1 kOhm
Vcal cals 0 dc {dvdd}
Xbcal cal cals dvdd 0 sg13g2_buf_2
Xvmid vref vmid 0 vmid
Vins vins 0 dc 0.3
Rin vins vin 1k
Xmux  vin vmid cal bufin dvdd avdd 0 inmux
Xbuf  bufin bufout bufout ib_buf avdd 0 rrbuf

* bias and vcm under the track load's instance names, so that each node here names the same node there
Xload ibias ib_buf vmid vcm avdd 0 trim_start_load
.subckt trim_start_load ibias ib_buf vmid vcm avdd avss
Xb   ibias ib_buf ib_cmp ib_vcm avdd avss bias
Xvcm vmid vcm ib_vcm avdd avss vcm
.ends trim_start_load
.end
