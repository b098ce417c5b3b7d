* A class-AB diamond follower with no feedback loop: an array kick of up to 16 pC is taken by whichever output
* device it turns on harder, with no slew limit and nothing to ring. Its DC offset from vmid cancels, because the
* top plate is reset to vcm and the comparator compares against vcm.
.subckt vcm vmid vcm ib avdd avss
XMPD  ib   ib   avdd avdd sg13_hv_pmos w=8u l=2u ng=2    ; diode for the 10 uA from bias (pin near avdd-1.1 V)
XMPA  a    ib   avdd avdd sg13_hv_pmos w=8u l=2u ng=2    ; 10 uA source into MP1
XMPN  nd   ib   avdd avdd sg13_hv_pmos w=8u l=2u ng=2    ; 10 uA into the nmos diode below
XMND  nd   nd   avss avss sg13_hv_nmos w=8u l=2u ng=2    ; diode for the nmos sink
XMNB  b    nd   avss avss sg13_hv_nmos w=8u l=2u ng=2    ; 10 uA sink under MN2
XMP1  avss vmid a    a    sg13_hv_pmos w=10u l=0.5u      ; input follower up; own nwell (bulk = source): no body effect
XMN2  avdd vmid b    avss sg13_hv_nmos w=5u l=0.5u       ; input follower down
XMN3  avdd a    vcm  avss sg13_hv_nmos w=20u l=0.5u ng=4 ; output follower up, 4x MN2: ~40 uA quiescent
XMP4  avss b    vcm  vcm  sg13_hv_pmos w=40u l=0.5u ng=4 ; output follower down, 4x MP1; bulk = source
XCD1  vcm  avss cap_cmim w=57.7u l=57.7u                 ; 5 pF decoupling: takes the first edge of a kick
* wire: vcm route to topsw and the comparator
Cw1   vcm  avss 60f
.ends vcm
