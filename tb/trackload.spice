* The sequencer holds every bit low in track; a bench that holds a code on the bottom plates before track drives
* the bits. ib_cmp is left open here, as sacomp's ib pin is in sar_analog.
.include ../analog/trkbuf.spice
.subckt trackload out vmid vref ibias trk smp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ib_buf top vcm dvdd avdd avss
Xb   ibias ib_buf ib_cmp ib_vcm avdd avss bias
Xvcm vmid vcm ib_vcm avdd avss vcm
Xtg  out bus trk dvdd avdd avss tgsw
Xtrk trk trkb dvdd avdd avss trkbuf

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
.ends trackload
