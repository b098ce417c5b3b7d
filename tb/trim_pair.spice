trim pair: the follower's offset at three input levels
* bench/trim.py writes trim_pair_run.spice in the run folder: the models and leaves
.include trim_pair_run.spice
.param supply_from=1 supply_ramp=1n
.include supplies.spice
* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u

Xb   ibias ib_buf ib_cmp ib_vcm avdd 0 bias
Vins vins 0 dc 1.25
Rin vins bufin 1k
Xbuf bufin bufout bufout ib_buf avdd 0 rrbuf

.control
alter vins dc = 0.1
op
let offset = v(bufout) - v(bufin)
echo "pair_low_v = $&offset"
alter vins dc = 1.25
op
let offset = v(bufout) - v(bufin)
echo "pair_mid_v = $&offset"
alter vins dc = 2.4
op
let offset = v(bufout) - v(bufin)
echo "pair_high_v = $&offset"
.endc
.end
