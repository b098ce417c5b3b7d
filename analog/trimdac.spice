* trimdac: 5-bit offset trim of sacomp, a resistor string from the comparator's reference (inn = vcm) to avss.
* 33 taps T0 (= ref) .. T32, one unit segment apart (dV = V(ref) * r / Rtotal: 1.37 mV at tt, simulated).
* Code k selects va = T(k) and vb = T(32-k); sacomp's trim pair (gm half the main pair's) sees va - vb =
* -(2k - 32) dV and moves the threshold by +(k - 16) dV: zero at 10000, +15 steps at 11111, -16 at 00000.
* The step is a resistor ratio times V(vcm): it does not follow the rppd corner or temperature, only vcm
* (1.10..1.17 V over the corners; simulated steps 1.31..1.41 mV). Binary tree muxes keep the code monotonic by
* construction. va and vb move oppositely about T16, so the trim pair's common mode (and its gm) does not change
* with code. The string draws V(ref) / Rtotal = 2 uA from vcm (a constant load); no bias current of its own.
* Ports: ref (vcm), va vb (to the trim pair's gates), s4..s0 and s4b..s0b (the code and its complement, AVDD).

* 2:1 select: s = 0 passes i0, s = 1 passes i1. nmos only: the taps sit at 1.05..1.17 V, so Vgs >= 1.5 V at
* AVDD 2.7 V (Vth ~1.0 V with body effect at -40 C, ss); carries no DC current, so Ron only sets settling.
.subckt trm2 i0 i1 y s sb avss
XN0 i0 sb y avss sg13_hv_nmos w=1u l=0.45u
XN1 i1 s y avss sg13_hv_nmos w=1u l=0.45u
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

* unit segment: rppd 2 um x 5.4 um, ~730 Ohm with its heads; 10.8 um2 each, so that the ratio of one
* segment to the string holds well inside the 1.2..1.6 mV step window under mismatch
.subckt trseg a b avss
XR a b avss rppd w=2u l=5.4u
.ends trseg

.subckt trimdac ref va vb s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss
* the string: T0 = ref, 32 unit segments, then the bulk to avss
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
* bulk: four rppd 0.5 um x 290 um in series, ~150 kOhm each; sets 2 uA from vcm (~600 kOhm in all)
XB0 t32 nb1 avss rppd w=0.5u l=290u
XB1 nb1 nb2 avss rppd w=0.5u l=290u
XB2 nb2 nb3 avss rppd w=0.5u l=290u
XB3 nb3 avss avss rppd w=0.5u l=290u
* va = T(k)
XMA ref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 va s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trm32
* vb = T(32-k)
XMB t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vb s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b avss trm32
* hold va and vb against the trim pair's kickback: 20 x 20 um cmim (~0.6 pF) each; with the tap
* impedance (<= 23 kOhm) and the mux (5 switches) they settle a code change well inside one 250 ns cycle
XCA va avss cap_cmim w=20u l=20u
XCB vb avss cap_cmim w=20u l=20u
.ends trimdac
