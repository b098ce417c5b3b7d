trim comparator: the threshold at the searched trim codes
* bench/trim.py writes trim_cmp_run.spice in the run folder: the models and leaves, ck, the trim and cal
* waveforms with the operating-point sweep's share, and the control block with the search
.include trim_cmp_run.spice
.param supply_from=1 supply_ramp=1n
.include supplies.spice
* the macro's vref decoupling
XCR1 vref 0 cap_cmim w=81.6u l=81.6u
XCR2 vref 0 cap_cmim w=81.6u l=81.6u

* references and the comparator's neighbours; a diode-connected pmos stands for rrbuf's bias branch
Xbias ibias ib_buf ib_cmp ib_vcm avdd 0 bias
XMbl ib_buf ib_buf avdd avdd sg13_hv_pmos w=8u l=2u ng=2
Xvmid vref vmid 0 vmid
Xvcm vmid vcm ib_vcm avdd 0 vcm

* the array as one 6.5 pF cap_cmim with its top-plate wire, the bottom plate driven by the search through 1 kOhm
* The search alters only the bottom plate, as a pulse with 2 ns ramps, since an altered dc value is an ideal step
* that stopped a run with 'timestep too small'.
XCs top bot cap_cmim w=65.8u l=65.8u
Ctw top 0 100f
Vbot bots 0 pulse(0 0 0 2n 2n 1 2)
Rbot bots bot 1k
Xtop top vcm smp dvdd avdd 0 topsw
Xcmp top vcm ck cal t4 t3 t2 t1 t0 q ib_cmp dvdd avdd 0 sacomp
Xdn q compb dvdd 0 lvldn
Xin compq compb dvdd 0 sg13g2_inv_1

* ck and smp through kit buffers; smp falls in the first cycle, before the first step
Vsmp smps 0 pwl(0 {dvdd} 1n {dvdd} 3n 0)
Xbck ck cks dvdd 0 sg13g2_buf_2
Xbsmp smp smps dvdd 0 sg13g2_buf_2

* trim and cal through 1 kOhm from nodes that the run's sources drive
* Each is the sum of its planned waveform and the operating-point sweep's bit less the first code's (0 in the
* transient). Altering the trim sources instead stopped the slow corner with 'timestep too small' before their
* ramps began.
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Rcal cals cal 1k
.end
