model bench: the front end's calibration sample, the tracking ramp and two memory steps on the whole track load
* The controls reach the load through kit buffers on dvdd, as from the sequencer, and the input through 1 kOhm and
* inmux, which passes vmid while cal is high. track_run.spice, written for each run next to this deck, holds the
* models, the waveforms of the controls and of the input, and the control block.
.include track_run.spice
.param supply_from=1 supply_ramp=1n

* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u

* controls from kit buffers on dvdd
Xbcal cal cals dvdd 0 sg13g2_buf_2
Xbtrk trk trks dvdd 0 sg13g2_buf_2
Xbsmp smp smps dvdd 0 sg13g2_buf_2
Xbb9 b9 b9s dvdd 0 sg13g2_buf_2
Xbb8 b8 b8s dvdd 0 sg13g2_buf_2
Xbb7 b7 b7s dvdd 0 sg13g2_buf_2
Xbb6 b6 b6s dvdd 0 sg13g2_buf_2
Xbb5 b5 b5s dvdd 0 sg13g2_buf_2
Xbb4 b4 b4s dvdd 0 sg13g2_buf_2
Xbb3 b3 b3s dvdd 0 sg13g2_buf_2
Xbb2 b2 b2s dvdd 0 sg13g2_buf_2
Xbb1 b1 b1s dvdd 0 sg13g2_buf_2
Xbb0 b0 b0s dvdd 0 sg13g2_buf_2

* the input through 1 kOhm and inmux; vmid from its divider
Xvmid vref vmid 0 vmid
Rin vins vin 1k
Xmux  vin vmid cal bufin dvdd avdd 0 inmux
Xbuf  bufin bufout bufout ib_buf avdd 0 rrbuf
Xload bufout vmid vref ibias trk smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ib_buf top vcm dvdd avdd 0 trackload

* The drivers' stacks of three pmos and two nmos and inmux's off switch leave nodes that only leakage defines in
* track: Newton and gmin stepping failed on them, and the transient operating point that followed cost 50 s of
* the run. They are held where leakage left them in that transient operating point at tt, and released when the
* transient starts.
.ic v(xload.xd9.xc1)={0.67*vdd} v(xload.xd9.xc2)={0.29*vdd} v(xload.xd9.xd1)={0.67*vdd}
.ic v(xload.xd9.xd2)={0.29*vdd} v(xload.xd9.r1)=0 v(xload.xd9.g1)=0
.ic v(xload.xd8.xc1)={0.67*vdd} v(xload.xd8.xc2)={0.29*vdd} v(xload.xd8.xd1)={0.67*vdd}
.ic v(xload.xd8.xd2)={0.29*vdd} v(xload.xd8.r1)=0 v(xload.xd8.g1)=0
.ic v(xload.xd7.xc1)={0.67*vdd} v(xload.xd7.xc2)={0.29*vdd} v(xload.xd7.xd1)={0.67*vdd}
.ic v(xload.xd7.xd2)={0.29*vdd} v(xload.xd7.r1)=0 v(xload.xd7.g1)=0
.ic v(xload.xd6.xc1)={0.67*vdd} v(xload.xd6.xc2)={0.29*vdd} v(xload.xd6.xd1)={0.67*vdd}
.ic v(xload.xd6.xd2)={0.29*vdd} v(xload.xd6.r1)=0 v(xload.xd6.g1)=0
.ic v(xload.xd5.xc1)={0.67*vdd} v(xload.xd5.xc2)={0.29*vdd} v(xload.xd5.xd1)={0.67*vdd}
.ic v(xload.xd5.xd2)={0.29*vdd} v(xload.xd5.r1)=0 v(xload.xd5.g1)=0
.ic v(xload.xd4.xc1)={0.67*vdd} v(xload.xd4.xc2)={0.29*vdd} v(xload.xd4.xd1)={0.67*vdd}
.ic v(xload.xd4.xd2)={0.29*vdd} v(xload.xd4.r1)=0 v(xload.xd4.g1)=0
.ic v(xload.xd3.xc1)={0.67*vdd} v(xload.xd3.xc2)={0.29*vdd} v(xload.xd3.xd1)={0.67*vdd}
.ic v(xload.xd3.xd2)={0.29*vdd} v(xload.xd3.r1)=0 v(xload.xd3.g1)=0
.ic v(xload.xd2.xc1)={0.67*vdd} v(xload.xd2.xc2)={0.29*vdd} v(xload.xd2.xd1)={0.67*vdd}
.ic v(xload.xd2.xd2)={0.29*vdd} v(xload.xd2.r1)=0 v(xload.xd2.g1)=0
.ic v(xload.xd1.xc1)={0.67*vdd} v(xload.xd1.xc2)={0.29*vdd} v(xload.xd1.xd1)={0.67*vdd}
.ic v(xload.xd1.xd2)={0.29*vdd} v(xload.xd1.r1)=0 v(xload.xd1.g1)=0
.ic v(xload.xd0.xc1)={0.67*vdd} v(xload.xd0.xc2)={0.29*vdd} v(xload.xd0.xd1)={0.67*vdd}
.ic v(xload.xd0.xd2)={0.29*vdd} v(xload.xd0.r1)=0 v(xload.xd0.g1)=0
.ic v(xload.xdd.xc1)={0.67*vdd} v(xload.xdd.xc2)={0.29*vdd} v(xload.xdd.xd1)={0.67*vdd}
.ic v(xload.xdd.xd2)={0.29*vdd} v(xload.xdd.r1)=0 v(xload.xdd.g1)=0
.ic v(xmux.v1)={0.64*vdd}
.end
