* The track state's logic levels, as nodesets for the track load under Xload. The including deck sets track_b9:
* 1 for b9 high (the mid-code, as the trim and model decks hold it), 0 for every bit low (buf_ac).
* Newton, gmin and source stepping all failed from zero on the drivers' break-before-make gates and the shifters'
* latches, and the transient operating point that followed cost about 40 s. From these levels and the analog nodes
* of tb/trim_start.spice Newton converges in about 35 iterations. Nodes between two off devices are left free.
* trk, the bus switch and smp high
.nodeset v(xload.trkb)=0
.nodeset v(xload.xtrk.xltrk.inb)=0 v(xload.xtrk.xltrk.xb)=0 v(xload.xtrk.xltrk.x)={vdd} v(xload.xtrk.trk_up)={vdd}
+ v(xload.xtrk.trkb_up)=0 v(xload.xtrk.trk_buf)={vdd}
.nodeset v(xload.xtg.xlv.inb)=0 v(xload.xtg.xlv.xb)=0 v(xload.xtg.xlv.x)={vdd} v(xload.xtg.t)={vdd}
+ v(xload.xtg.tb)=0 v(xload.xtg.t1)=0 v(xload.xtg.gn)={vdd} v(xload.xtg.t2)={vdd} v(xload.xtg.gp)=0
.nodeset v(xload.xtop.xlv.inb)=0 v(xload.xtop.xlv.xb)=0 v(xload.xtop.xlv.x)={vdd} v(xload.xtop.s)={vdd}
+ v(xload.xtop.sb)=0 v(xload.xtop.s1)=0 v(xload.xtop.sn)={vdd} v(xload.xtop.sd)=0
* drivers: b9 as track_b9 sets it, the rest and the dummy low
.if (track_b9 == 1)
.nodeset v(xload.xd9.xlb.inb)=0 v(xload.xd9.xlb.xb)=0 v(xload.xd9.xlb.x)={vdd} v(xload.xd9.b)={vdd}
+ v(xload.xd9.bitb)=0 v(xload.xd9.r1)=0
.else
.nodeset v(xload.xd9.xlb.inb)={dvdd} v(xload.xd9.xlb.xb)={vdd} v(xload.xd9.xlb.x)=0 v(xload.xd9.b)=0
+ v(xload.xd9.bitb)={vdd} v(xload.xd9.g1)=0
.endif
.nodeset v(xload.xd9.rqb)={vdd} v(xload.xd9.gqb)={vdd} v(xload.xd9.xb1)={vdd} v(xload.xd9.xb2)={vdd}
+ v(xload.xd9.ron)=0 v(xload.xd9.xb)={vdd} v(xload.xd9.ggn)=0 v(xload.xd9.gbp)=0 v(xload.xd9.gbn)={vdd}
+ v(xload.xd9.xr)=0 v(xload.xd9.grp)={vdd} v(xload.xd9.xg)=0 v(xload.xd9.xgb)={vdd}
.nodeset v(xload.xd8.xlb.inb)={dvdd} v(xload.xd8.xlb.xb)={vdd} v(xload.xd8.xlb.x)=0 v(xload.xd8.b)=0
+ v(xload.xd8.bitb)={vdd} v(xload.xd8.g1)=0
.nodeset v(xload.xd8.rqb)={vdd} v(xload.xd8.gqb)={vdd} v(xload.xd8.xb1)={vdd} v(xload.xd8.xb2)={vdd}
+ v(xload.xd8.ron)=0 v(xload.xd8.xb)={vdd} v(xload.xd8.ggn)=0 v(xload.xd8.gbp)=0 v(xload.xd8.gbn)={vdd}
+ v(xload.xd8.xr)=0 v(xload.xd8.grp)={vdd} v(xload.xd8.xg)=0 v(xload.xd8.xgb)={vdd}
.nodeset v(xload.xd7.xlb.inb)={dvdd} v(xload.xd7.xlb.xb)={vdd} v(xload.xd7.xlb.x)=0 v(xload.xd7.b)=0
+ v(xload.xd7.bitb)={vdd} v(xload.xd7.g1)=0
.nodeset v(xload.xd7.rqb)={vdd} v(xload.xd7.gqb)={vdd} v(xload.xd7.xb1)={vdd} v(xload.xd7.xb2)={vdd}
+ v(xload.xd7.ron)=0 v(xload.xd7.xb)={vdd} v(xload.xd7.ggn)=0 v(xload.xd7.gbp)=0 v(xload.xd7.gbn)={vdd}
+ v(xload.xd7.xr)=0 v(xload.xd7.grp)={vdd} v(xload.xd7.xg)=0 v(xload.xd7.xgb)={vdd}
.nodeset v(xload.xd6.xlb.inb)={dvdd} v(xload.xd6.xlb.xb)={vdd} v(xload.xd6.xlb.x)=0 v(xload.xd6.b)=0
+ v(xload.xd6.bitb)={vdd} v(xload.xd6.g1)=0
.nodeset v(xload.xd6.rqb)={vdd} v(xload.xd6.gqb)={vdd} v(xload.xd6.xb1)={vdd} v(xload.xd6.xb2)={vdd}
+ v(xload.xd6.ron)=0 v(xload.xd6.xb)={vdd} v(xload.xd6.ggn)=0 v(xload.xd6.gbp)=0 v(xload.xd6.gbn)={vdd}
+ v(xload.xd6.xr)=0 v(xload.xd6.grp)={vdd} v(xload.xd6.xg)=0 v(xload.xd6.xgb)={vdd}
.nodeset v(xload.xd5.xlb.inb)={dvdd} v(xload.xd5.xlb.xb)={vdd} v(xload.xd5.xlb.x)=0 v(xload.xd5.b)=0
+ v(xload.xd5.bitb)={vdd} v(xload.xd5.g1)=0
.nodeset v(xload.xd5.rqb)={vdd} v(xload.xd5.gqb)={vdd} v(xload.xd5.xb1)={vdd} v(xload.xd5.xb2)={vdd}
+ v(xload.xd5.ron)=0 v(xload.xd5.xb)={vdd} v(xload.xd5.ggn)=0 v(xload.xd5.gbp)=0 v(xload.xd5.gbn)={vdd}
+ v(xload.xd5.xr)=0 v(xload.xd5.grp)={vdd} v(xload.xd5.xg)=0 v(xload.xd5.xgb)={vdd}
.nodeset v(xload.xd4.xlb.inb)={dvdd} v(xload.xd4.xlb.xb)={vdd} v(xload.xd4.xlb.x)=0 v(xload.xd4.b)=0
+ v(xload.xd4.bitb)={vdd} v(xload.xd4.g1)=0
.nodeset v(xload.xd4.rqb)={vdd} v(xload.xd4.gqb)={vdd} v(xload.xd4.xb1)={vdd} v(xload.xd4.xb2)={vdd}
+ v(xload.xd4.ron)=0 v(xload.xd4.xb)={vdd} v(xload.xd4.ggn)=0 v(xload.xd4.gbp)=0 v(xload.xd4.gbn)={vdd}
+ v(xload.xd4.xr)=0 v(xload.xd4.grp)={vdd} v(xload.xd4.xg)=0 v(xload.xd4.xgb)={vdd}
.nodeset v(xload.xd3.xlb.inb)={dvdd} v(xload.xd3.xlb.xb)={vdd} v(xload.xd3.xlb.x)=0 v(xload.xd3.b)=0
+ v(xload.xd3.bitb)={vdd} v(xload.xd3.g1)=0
.nodeset v(xload.xd3.rqb)={vdd} v(xload.xd3.gqb)={vdd} v(xload.xd3.xb1)={vdd} v(xload.xd3.xb2)={vdd}
+ v(xload.xd3.ron)=0 v(xload.xd3.xb)={vdd} v(xload.xd3.ggn)=0 v(xload.xd3.gbp)=0 v(xload.xd3.gbn)={vdd}
+ v(xload.xd3.xr)=0 v(xload.xd3.grp)={vdd} v(xload.xd3.xg)=0 v(xload.xd3.xgb)={vdd}
.nodeset v(xload.xd2.xlb.inb)={dvdd} v(xload.xd2.xlb.xb)={vdd} v(xload.xd2.xlb.x)=0 v(xload.xd2.b)=0
+ v(xload.xd2.bitb)={vdd} v(xload.xd2.g1)=0
.nodeset v(xload.xd2.rqb)={vdd} v(xload.xd2.gqb)={vdd} v(xload.xd2.xb1)={vdd} v(xload.xd2.xb2)={vdd}
+ v(xload.xd2.ron)=0 v(xload.xd2.xb)={vdd} v(xload.xd2.ggn)=0 v(xload.xd2.gbp)=0 v(xload.xd2.gbn)={vdd}
+ v(xload.xd2.xr)=0 v(xload.xd2.grp)={vdd} v(xload.xd2.xg)=0 v(xload.xd2.xgb)={vdd}
.nodeset v(xload.xd1.xlb.inb)={dvdd} v(xload.xd1.xlb.xb)={vdd} v(xload.xd1.xlb.x)=0 v(xload.xd1.b)=0
+ v(xload.xd1.bitb)={vdd} v(xload.xd1.g1)=0
.nodeset v(xload.xd1.rqb)={vdd} v(xload.xd1.gqb)={vdd} v(xload.xd1.xb1)={vdd} v(xload.xd1.xb2)={vdd}
+ v(xload.xd1.ron)=0 v(xload.xd1.xb)={vdd} v(xload.xd1.ggn)=0 v(xload.xd1.gbp)=0 v(xload.xd1.gbn)={vdd}
+ v(xload.xd1.xr)=0 v(xload.xd1.grp)={vdd} v(xload.xd1.xg)=0 v(xload.xd1.xgb)={vdd}
.nodeset v(xload.xd0.xlb.inb)={dvdd} v(xload.xd0.xlb.xb)={vdd} v(xload.xd0.xlb.x)=0 v(xload.xd0.b)=0
+ v(xload.xd0.bitb)={vdd} v(xload.xd0.g1)=0
.nodeset v(xload.xd0.rqb)={vdd} v(xload.xd0.gqb)={vdd} v(xload.xd0.xb1)={vdd} v(xload.xd0.xb2)={vdd}
+ v(xload.xd0.ron)=0 v(xload.xd0.xb)={vdd} v(xload.xd0.ggn)=0 v(xload.xd0.gbp)=0 v(xload.xd0.gbn)={vdd}
+ v(xload.xd0.xr)=0 v(xload.xd0.grp)={vdd} v(xload.xd0.xg)=0 v(xload.xd0.xgb)={vdd}
.nodeset v(xload.xdd.xlb.inb)={dvdd} v(xload.xdd.xlb.xb)={vdd} v(xload.xdd.xlb.x)=0 v(xload.xdd.b)=0
+ v(xload.xdd.bitb)={vdd} v(xload.xdd.g1)=0
.nodeset v(xload.xdd.rqb)={vdd} v(xload.xdd.gqb)={vdd} v(xload.xdd.xb1)={vdd} v(xload.xdd.xb2)={vdd}
+ v(xload.xdd.ron)=0 v(xload.xdd.xb)={vdd} v(xload.xdd.ggn)=0 v(xload.xdd.gbp)=0 v(xload.xdd.gbn)={vdd}
+ v(xload.xdd.xr)=0 v(xload.xdd.grp)={vdd} v(xload.xdd.xg)=0 v(xload.xdd.xgb)={vdd}
