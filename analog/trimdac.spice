* 2:1 select, s = 0 passes i0 and s = 1 passes i1
.subckt trm2 i0 i1 y s sb avss
XN0 i0 sb y avss sg13_hv_nmos w=1u l=0.45u   ; nmos only: taps at 1.05..1.17 V leave Vgs >= 1.5 V at AVDD 2.7 V
XN1 i1 s y avss sg13_hv_nmos w=1u l=0.45u    ; no DC current: Ron sets only the settling
.ends trm2

.subckt trm4 i0 i1 i2 i3 y s1 s0 s1b s0b avss
XA i0 i1 ya s0 s0b avss trm2
XB i2 i3 yb s0 s0b avss trm2
XY ya yb y s1 s1b avss trm2
.ends trm4

.subckt trm8 i0 i1 i2 i3 i4 i5 i6 i7 y s2 s1 s0 s2b s1b s0b avss
XA i0 i1 i2 i3 ya s1 s0 s1b s0b avss trm4
XB i4 i5 i6 i7 yb s1 s0 s1b s0b avss trm4
XY ya yb y s2 s2b avss trm2
.ends trm8

.subckt trm16 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 y s3 s2 s1 s0 s3b s2b s1b s0b avss
XA i0 i1 i2 i3 i4 i5 i6 i7 ya s2 s1 s0 s2b s1b s0b avss trm8
XB i8 i9 i10 i11 i12 i13 i14 i15 yb s2 s1 s0 s2b s1b s0b avss trm8
XY ya yb y s3 s3b avss trm2
.ends trm16

.subckt trm32 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
+ i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 y s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss
XA i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 ya s3 s2 s1 s0 s3b s2b s1b s0b avss trm16
XB i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 yb s3 s2 s1 s0 s3b s2b s1b s0b avss trm16
XY ya yb y s4 s4b avss trm2
.ends trm32

.subckt trseg a b avss
XR a b avss rppd w=2u l=5.4u                   ; ~730 Ohm; 10.8 um2 holds one segment's share of the string under mismatch
.ends trseg

.subckt trimdac ref va vb s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b c cb avss
* string from ref (vcm) down: taps T0 = ref .. T32, one segment (1.37 mV at tt) apart; the step is a resistor
* ratio times V(vcm), so it follows neither the rppd corner nor the temperature
XS0 ref t1 avss trseg
XS1 t1 t2 avss trseg
XS2 t2 t3 avss trseg
XS3 t3 t4 avss trseg
XS4 t4 t5 avss trseg
XS5 t5 t6 avss trseg
XS6 t6 t7 avss trseg
XS7 t7 t8 avss trseg
XS8 t8 t9 avss trseg
XS9 t9 t10 avss trseg
XS10 t10 t11 avss trseg
XS11 t11 t12 avss trseg
XS12 t12 t13 avss trseg
XS13 t13 t14 avss trseg
XS14 t14 t15 avss trseg
XS15 t15 t16 avss trseg
XS16 t16 t17 avss trseg
XS17 t17 t18 avss trseg
XS18 t18 t19 avss trseg
XS19 t19 t20 avss trseg
XS20 t20 t21 avss trseg
XS21 t21 t22 avss trseg
XS22 t22 t23 avss trseg
XS23 t23 t24 avss trseg
XS24 t24 t25 avss trseg
XS25 t25 t26 avss trseg
XS26 t26 t27 avss trseg
XS27 t27 t28 avss trseg
XS28 t28 t29 avss trseg
XS29 t29 t30 avss trseg
XS30 t30 t31 avss trseg
XS31 t31 t32 avss trseg
* bulk: ~600 kOhm in all, 2 uA from vcm, a constant load
XB0 t32 nb1 avss rppd w=0.5u l=290u
XB1 nb1 nb2 avss rppd w=0.5u l=290u
XB2 nb2 nb3 avss rppd w=0.5u l=290u
XB3 nb3 avss avss rppd w=0.5u l=290u

* sacomp's trim pair has half the main pair's gm, so the threshold moves by (vb - va) / 2. va = T(k + 1) in
* conversion puts the thresholds at (k - 15.5) segments, symmetric about zero; va = T(k) in calibration (c = 1)
* sets them half a step lower, so that the sequencer's search ends on the threshold nearest the offset
XMA ref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vacal s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trm32
XMC t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vaconv s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trm32
XSA vaconv vacal va c cb avss trm2
* vb = T(32 - k), through a 2:1 that is always on, so that both paths have six switches
XMB t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vbt s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trm32
XSB vbt vbt vb c cb avss trm2
* hold caps against the trim pair's kickback. A step of the sequencer's search (8 segments) settles to 0.010 /
* 0.047 / 0.006 mV of threshold in the 120 ns from the clock edge to ck (tt / slow / fast); a 16-segment change
* leaves 0.13 / 0.32 / 0.08 mV
XCA va avss cap_cmim w=20u l=20u
XCB vb avss cap_cmim w=20u l=20u
.ends trimdac
