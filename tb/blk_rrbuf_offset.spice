blk_rrbuf_offset: rrbuf follower offset at the ends of the input range, less its offset at mid-scale
* Calibration at mid-scale (1.25 V) trims out the follower's offset there; what remains at 0.1 V and 2.4 V is the
* offset at that input less the offset at 1.25 V. The input is swept from 0.1 V to 2.45 V so that each point starts
* from the last one.

Vavdd avdd 0 {vdd}
* ibias: 10 uA from avdd into the bias block's diode
Iib   avdd ibias 10u
Xb    ibias ib_buf ib_cmp ib_vcm avdd 0 bias

Vsrc  src 0 dc 1.25
Rsrc  src inp 1k
Xbuf  inp out out ib_buf avdd 0 rrbuf

.control
set num_threads=1
* offsets at the ends and at mid-scale
dc vsrc 0.1 2.45 0.05
let off = 1000*(v(out) - v(inp))
meas dc off_lo find off at=0.1
meas dc off_mid find off at=1.25
meas dc off_hi find off at=2.4
let dlo = off_lo - off_mid
let dhi = off_hi - off_mid
echo "offset_0v1_mv = $&off_lo"
echo "offset_1v25_mv = $&off_mid"
echo "offset_2v4_mv = $&off_hi"
echo "offset_step_0v1_mv = $&dlo"
echo "offset_step_2v4_mv = $&dhi"
.endc
.end
