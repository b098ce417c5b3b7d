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

* the track state's levels and the start's operating point, as nodesets
.param track_b9=1
.include track_nodesets.spice
.end
