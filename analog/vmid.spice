.subckt vmid vref vmid avss
* upper half: 16 identical segments, so that head and bend resistance cancel in the ratio
XRU1  vref  u1  avss rppd w=3u l=37.5u   ; 12.5 sq, ~3.25 kOhm; 1800 um2 a half: ratio sigma ~0.03 %
XRU2  u1    u2  avss rppd w=3u l=37.5u
XRU3  u2    u3  avss rppd w=3u l=37.5u
XRU4  u3    u4  avss rppd w=3u l=37.5u
XRU5  u4    u5  avss rppd w=3u l=37.5u
XRU6  u5    u6  avss rppd w=3u l=37.5u
XRU7  u6    u7  avss rppd w=3u l=37.5u
XRU8  u7    u8  avss rppd w=3u l=37.5u
XRU9  u8    u9  avss rppd w=3u l=37.5u
XRU10 u9    u10 avss rppd w=3u l=37.5u
XRU11 u10   u11 avss rppd w=3u l=37.5u
XRU12 u11   u12 avss rppd w=3u l=37.5u
XRU13 u12   u13 avss rppd w=3u l=37.5u
XRU14 u13   u14 avss rppd w=3u l=37.5u
XRU15 u14   u15 avss rppd w=3u l=37.5u
XRU16 u15   vmid avss rppd w=3u l=37.5u
* lower half
XRL1  vmid  l1  avss rppd w=3u l=37.5u
XRL2  l1    l2  avss rppd w=3u l=37.5u
XRL3  l2    l3  avss rppd w=3u l=37.5u
XRL4  l3    l4  avss rppd w=3u l=37.5u
XRL5  l4    l5  avss rppd w=3u l=37.5u
XRL6  l5    l6  avss rppd w=3u l=37.5u
XRL7  l6    l7  avss rppd w=3u l=37.5u
XRL8  l7    l8  avss rppd w=3u l=37.5u
XRL9  l8    l9  avss rppd w=3u l=37.5u
XRL10 l9    l10 avss rppd w=3u l=37.5u
XRL11 l10   l11 avss rppd w=3u l=37.5u
XRL12 l11   l12 avss rppd w=3u l=37.5u
XRL13 l12   l13 avss rppd w=3u l=37.5u
XRL14 l13   l14 avss rppd w=3u l=37.5u
XRL15 l14   l15 avss rppd w=3u l=37.5u
XRL16 l15   avss avss rppd w=3u l=37.5u
* decoupling: 30 pF on the 26 kOhm Thevenin, tau 0.78 us; a 0.4 pC kick from inmux moves vmid ~13 mV
XC1 vmid avss cap_cmim w=81.6u l=81.6u   ; 10 pF
XC2 vmid avss cap_cmim w=81.6u l=81.6u   ; 10 pF
XC3 vmid avss cap_cmim w=81.6u l=81.6u   ; 10 pF
* wire: vmid route to inmux and vcm
Cw1 vmid avss 30f
.ends vmid
