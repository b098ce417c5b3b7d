* bias: mirrors from the macro's 10 uA ibias to the blocks that need a bias current.
* ibias is sunk into a diode-connected sg13_hv nmos (about 0.9 V at tt); each output sinks its current out of the
* consumer's ib pin, where the consumer has a diode-connected pmos (so the pin sits near avdd - 1.1 V, leaving the
* mirror plenty of headroom). L = 2 um on every mirror device keeps the mirrors within about 1% over a 1 V change
* of the pin and the kit's delvto (7 mV / sqrt(W L)) within 0.6% of current.
.subckt bias ibias ib_buf ib_cmp ib_vcm avdd avss
XM0  ibias  ibias avss avss sg13_hv_nmos w=8u l=2u ng=2   ; diode: 10 uA at Vgs ~0.9 V, W L = 16 um2
XMB  ib_buf ibias avss avss sg13_hv_nmos w=8u l=2u ng=2   ; 1:1, 10 uA to rrbuf
XMV  ib_vcm ibias avss avss sg13_hv_nmos w=8u l=2u ng=2   ; 1:1, 10 uA to vcm
XMC  ib_cmp ibias avss avss sg13_hv_nmos w=4u l=2u        ; 1:2, 5 uA to sacomp (trim reference)
* wire: ibias route across the macro
Cw1  ibias avss 20f
.ends bias
