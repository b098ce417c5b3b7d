trim front end: the track load sampled once at mid-code with cal high
* bench/trim.py writes trim_fe_run.spice in the run folder: the models and leaves, smp and trk, the nodesets from
* tb/trim_start.spice's operating point, and the control block
.include trim_fe_run.spice
.param supply_from=1 supply_ramp=1n
.include supplies.spice
.include trackload.spice
* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u

* cal and b9 (the mid-code) held high; smp and trk from kit buffers on dvdd
Vcal cals 0 dc {dvdd}
Xbcal cal cals dvdd 0 sg13g2_buf_2
Xbtrk trk trks dvdd 0 sg13g2_buf_2
Xbsmp smp smps dvdd 0 sg13g2_buf_2
Vb9 b9 0 dc {dvdd}

* vmid through inmux to the follower; vin held at 0.3 V through 1 kOhm
Xvmid vref vmid 0 vmid
Vins vins 0 dc 0.3
Rin vins vin 1k
Xmux  vin vmid cal bufin dvdd avdd 0 inmux
Xbuf  bufin bufout bufout ib_buf avdd 0 rrbuf
Xload bufout vmid vref ibias trk smp b9 0 0 0 0 0 0 0 0 0 ib_buf top vcm dvdd avdd 0 trackload

.param track_b9=1
.include track_nodesets.spice
.end
