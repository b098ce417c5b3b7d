* lvldn: AVDD-level input to DVDD-level inverted output (the comparator's result into the sequencer).
* One inverter on DVDD: its nmos gate sees up to AVDD (sg13_hv oxide holds 3.6 V), its pmos gate swings 0..AVDD,
* so it pulls up with |Vgs| = DVDD when in is low and is hard off (Vgs = DVDD - AVDD) when in is high.
* No AVDD pin: no current path between the supplies. Simulated behind sacomp at slow (ss, -40 C, AVDD 2.7 V,
* DVDD 1.08 V, a kit sg13g2_inv_1 as load): q to outb 0.04..0.28 ns.
.subckt lvldn in outb dvdd avss
* pmos: |Vgs| = 1.08 V at slow (|Vth| 0.71 V at -40 C, ss): ~60 uA at w = 6 um, a 10 fF load in well under 1 ns
XP outb in dvdd dvdd sg13_hv_pmos w=6u l=0.4u ng=2
* nmos: Vgs = AVDD, far stronger; sized down to keep the input load small (the SR latch drives it)
XN outb in avss avss sg13_hv_nmos w=2u l=0.45u
* wire: output run to the sequencer's input cell
Cw outb avss 5f
.ends lvldn
