* adc: nukrail_sar10 on transistors with sar_seq in d_cosim
* Run from a run folder that bench/adc.py writes: adc_run.spice there holds the models, the leaf netlists, the kit's
* standard cells, the input and reset and the transient's end, adc_measure.spice the measures, and sar_seq.vvp is
* the compiled sequencer. The first line is a comment so that a run folder's adc.sp can include this deck.
.include adc_run.spice
.include ../analog/sar_analog.spice

* Gear, not trapezoidal integration: trap stopped a mismatch sample at slow in the supply ramp with 'timestep too
* small'. reltol and chgtol are tighter than the defaults, which stopped the fast corner at a control edge.
.option method=gear reltol=1e-4 rshunt=1e12 vntol=1e-5 chgtol=1e-15 klu

* supplies, vref and ibias from zero
* ngspice finds no DC operating point for the macro (Newton, gmin and source stepping fail, and the transient
* operating point fails with d_cosim in the deck), so the run starts from zero and the supplies ramp up together.
.param supply_from=0 supply_ramp=2u
.include supplies.spice

* input through 1 kOhm, its source Vins in adc_run.spice
Rin vins vin 1k

* clock, 4 MHz at dvdd level
Vclk clk 0 pulse(0 {dvdd} 0 1n 1n 124n 250n)

* sequencer
* The bridges have one threshold at dvdd/2. With a band between in_low and in_high the bridge passes X on every
* edge, and Icarus takes 0->X and X->1 as two rising edges. ngspice lower-cases the paths in a model line, so the
* sequencer is named relative to the run folder.
.model seq d_cosim simulation="ivlng" sim_args=["sar_seq.vvp"]
.model a2d adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=100p t_fall=100p
.model d2m dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
aad [clk rst_n compq] [dclk drst dcomp] a2d
aseq [dclk drst dcomp] [dcal dtrk dsmp dck dt4 dt3 dt2 dt1 dt0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dcald] seq
ada [dcal dtrk dsmp dck dt4 dt3 dt2 dt1 dt0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0]
+ [a_cal a_trk a_smp a_ck a_t4 a_t3 a_t2 a_t1 a_t0 a_b9 a_b8 a_b7 a_b6 a_b5 a_b4 a_b3 a_b2 a_b1 a_b0] d2a

* kit buffers from the sequencer, X A VDD VSS
Xbf_cal d_cal a_cal dvdd 0 sg13g2_buf_2
Xbf_trk d_trk a_trk dvdd 0 sg13g2_buf_2
Xbf_smp d_smp a_smp dvdd 0 sg13g2_buf_2
Xbf_ck d_ck a_ck dvdd 0 sg13g2_buf_2
Xbf_t4 d_t4 a_t4 dvdd 0 sg13g2_buf_2
Xbf_t3 d_t3 a_t3 dvdd 0 sg13g2_buf_2
Xbf_t2 d_t2 a_t2 dvdd 0 sg13g2_buf_2
Xbf_t1 d_t1 a_t1 dvdd 0 sg13g2_buf_2
Xbf_t0 d_t0 a_t0 dvdd 0 sg13g2_buf_2
Xbf_b9 d_b9 a_b9 dvdd 0 sg13g2_buf_2
Xbf_b8 d_b8 a_b8 dvdd 0 sg13g2_buf_2
Xbf_b7 d_b7 a_b7 dvdd 0 sg13g2_buf_2
Xbf_b6 d_b6 a_b6 dvdd 0 sg13g2_buf_2
Xbf_b5 d_b5 a_b5 dvdd 0 sg13g2_buf_2
Xbf_b4 d_b4 a_b4 dvdd 0 sg13g2_buf_2
Xbf_b3 d_b3 a_b3 dvdd 0 sg13g2_buf_2
Xbf_b2 d_b2 a_b2 dvdd 0 sg13g2_buf_2
Xbf_b1 d_b1 a_b1 dvdd 0 sg13g2_buf_2
Xbf_b0 d_b0 a_b0 dvdd 0 sg13g2_buf_2

* macro
Xana vin vref ibias d_cal d_trk d_smp d_ck d_t4 d_t3 d_t2 d_t1 d_t0 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2
+ d_b1 d_b0 compb dvdd avdd 0 sar_analog

* comparator result back through a kit inverter
Xinv compq compb dvdd 0 sg13g2_inv_1

* digital outputs as 0/1 V waveforms, for measurement only
amo [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dcald dt4 dt3 dt2 dt1 dt0] [mc9 mc8 mc7 mc6 mc5 mc4 mc3
+ mc2 mc1 mc0 mvalid mcald mt4 mt3 mt2 mt1 mt0] d2m

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 whenever the deck holds XSPICE devices. xtrtol sets it to twice the default of 7,
* which takes a sixth fewer Newton iterations than 7 and gives the same codes.
set xtrtol=14
save v(vin) v(vref) i(vavdd) v(mvalid) v(mcald) v(mt0) v(mt1) v(mt2) v(mt3) v(mt4)
tran 1n $tend 0 5n uic
.include adc_measure.spice
.endc
.end
