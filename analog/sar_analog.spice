.include trkbuf.spice
.subckt sar_analog vin vref ibias cal trk smp ck t4 t3 t2 t1 t0 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 compb
+ dvdd avdd avss
* reference decoupling
* The bench supplies vref through 1 Ohm, and a 512-unit bit takes about 8 pC from vref when it switches.
XCR1 vref avss cap_cmim w=81.6u l=81.6u    ; 10 pF
XCR2 vref avss cap_cmim w=81.6u l=81.6u    ; 10 pF

* bias and references
Xbias ibias ib_buf ib_cmp ib_vcm avdd avss bias
Xvmid vref vmid avss vmid
Xvcm  vmid vcm ib_vcm avdd avss vcm

* front end
Xmux  vin vmid cal bufin dvdd avdd avss inmux
Xbuf  bufin bufout bufout ib_buf avdd avss rrbuf
Xtg   bufout bus trk dvdd avdd avss tgsw

* trk to avdd level for the eleven bottom-plate drivers
Xtrk  trk trkb dvdd avdd avss trkbuf

* DAC
Xd9 bot9 bus vref b9 trkb dvdd avdd avss dacdrv n=512
Xd8 bot8 bus vref b8 trkb dvdd avdd avss dacdrv n=256
Xd7 bot7 bus vref b7 trkb dvdd avdd avss dacdrv n=128
Xd6 bot6 bus vref b6 trkb dvdd avdd avss dacdrv n=64
Xd5 bot5 bus vref b5 trkb dvdd avdd avss dacdrv n=32
Xd4 bot4 bus vref b4 trkb dvdd avdd avss dacdrv n=16
Xd3 bot3 bus vref b3 trkb dvdd avdd avss dacdrv n=8
Xd2 bot2 bus vref b2 trkb dvdd avdd avss dacdrv n=4
Xd1 bot1 bus vref b1 trkb dvdd avdd avss dacdrv n=2
Xd0 bot0 bus vref b0 trkb dvdd avdd avss dacdrv n=1
Xdd botd bus vref avss trkb dvdd avdd avss dacdrv n=1
Xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd cdac
Xtop top vcm smp dvdd avdd avss topsw

* comparator, and its result back to dvdd
Xcmp top vcm ck cal t4 t3 t2 t1 t0 q ib_cmp dvdd avdd avss sacomp
Xdn  q compb dvdd avss lvldn
.ends sar_analog
