* No avdd pin: the pmos gate swings to avdd and is hard off when in is high, so no current flows between the
* supplies.
.subckt lvldn in outb dvdd avss
* pmos: |Vgs| = 1.08 V at slow (|Vth| 0.71 V at -40 C, ss): ~60 uA at w = 6 um, a 10 fF load in well under 1 ns
XP outb in dvdd dvdd sg13_hv_pmos w=6u l=0.4u ng=2
* nmos: Vgs = AVDD, far stronger; sized down to keep the input load small (the SR latch drives it)
XN outb in avss avss sg13_hv_nmos w=2u l=0.45u
* wire: output run to the sequencer's input cell
Cw outb avss 5f
.ends lvldn
