* trackload: the buffer's one real load in track, as in analog/sar_analog.spice: the sampling switch (tgsw) from
* out to the bus, the eleven bottom-plate drivers (bus switches; bits held low), the array, the top-plate switch
* to vcm, the vcm follower and the bias block. trk and smp come from the bench at DVDD level; bit inputs sit at
* avss, as the sequencer holds them in track. ib_buf is the bias block's current for rrbuf; ib_cmp is left as in
* sar_analog (sacomp, which is dynamic, leaves its ib pin open).
.subckt trackload out vmid vref ibias trk smp ib_buf top vcm dvdd avdd avss
Xb   ibias ib_buf ib_cmp ib_vcm avdd avss bias
Xvcm vmid vcm ib_vcm avdd avss vcm
Xtg  out bus trk dvdd avdd avss tgsw
Xd9 bot9 bus vref avss trk dvdd avdd avss dacdrv n=512
Xd8 bot8 bus vref avss trk dvdd avdd avss dacdrv n=256
Xd7 bot7 bus vref avss trk dvdd avdd avss dacdrv n=128
Xd6 bot6 bus vref avss trk dvdd avdd avss dacdrv n=64
Xd5 bot5 bus vref avss trk dvdd avdd avss dacdrv n=32
Xd4 bot4 bus vref avss trk dvdd avdd avss dacdrv n=16
Xd3 bot3 bus vref avss trk dvdd avdd avss dacdrv n=8
Xd2 bot2 bus vref avss trk dvdd avdd avss dacdrv n=4
Xd1 bot1 bus vref avss trk dvdd avdd avss dacdrv n=2
Xd0 bot0 bus vref avss trk dvdd avdd avss dacdrv n=1
Xdd botd bus vref avss trk dvdd avdd avss dacdrv n=1
Xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd cdac
Xtop top vcm smp dvdd avdd avss topsw
.ends trackload
