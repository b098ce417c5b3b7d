model bench: vmid and the follower's DC transfer
* The follower alone, its input from a source through 1 kOhm. buffer_run.spice, written for each run next to this
* deck, holds the models and the control block, which sweeps the input from 0.05 V to 0.1 V below vdd.
.include buffer_run.spice
.param supply_from=1 supply_ramp=1n

* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u
Xb   ibias ib_buf ib_cmp ib_vcm avdd 0 bias
Xvmid vref vmid 0 vmid
Vins vins 0 dc 1.25
Rin vins bufin 1k
Xbuf bufin bufout bufout ib_buf avdd 0 rrbuf
.end
