* Each output sinks its current out of the consumer's ib pin, where a diode-connected pmos sits near avdd - 1.1 V,
* so the mirrors keep plenty of headroom.
.subckt bias ibias ib_buf ib_cmp ib_vcm avdd avss
XM0  ibias  ibias avss avss sg13_hv_nmos w=8u l=2u ng=2   ; diode: 10 uA at Vgs ~0.9 V, W L = 16 um2
XMB  ib_buf ibias avss avss sg13_hv_nmos w=8u l=2u ng=2   ; 1:1, 10 uA to rrbuf; L = 2 um: ~6 % high at a 2.2 V pin
XMV  ib_vcm ibias avss avss sg13_hv_nmos w=8u l=2u ng=2   ; 1:1, 10 uA to vcm
XMC  ib_cmp ibias avss avss sg13_hv_nmos w=4u l=2u        ; 1:2, 5 uA to sacomp (trim reference)
* wire: ibias route across the macro
Cw1  ibias avss 20f
.ends bias
