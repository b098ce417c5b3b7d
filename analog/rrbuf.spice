.subckt rrbuf inp inn out ib avdd avss
* bias: one pmos unit (32u/1u, 10 uA, 0.3 uA/sq for a small Vdsat) and copies
* The bias block sinks 10 uA out of ib into the diode MPB, which holds the pin near avdd - 0.8 V.
XMPB  ib   ib   avdd avdd sg13_hv_pmos w=32u l=1u ng=4    ; diode for the 10 uA from bias
XMP9  nb   ib   avdd avdd sg13_hv_pmos w=32u l=1u ng=4    ; 10 uA into the nmos bias diode
XMNB  nb   nb   avss avss sg13_hv_nmos w=8u l=1u ng=1     ; nmos bias diode (N tail reference)
XMN9  vbp2 nb   avss avss sg13_hv_nmos w=8u l=1u ng=1     ; 10 uA through the pmos cascode bias diode
XMPC  vbp2 vbp2 avdd avdd sg13_hv_pmos w=16u l=2u ng=2    ; sets f1/f2 about 0.25 V below avdd
XMP10 vbn2 ib   avdd avdd sg13_hv_pmos w=32u l=1u ng=4    ; 10 uA into the nmos cascode bias diode
XMNC  vbn2 vbn2 avss avss sg13_hv_nmos w=3u l=2u ng=1     ; g1/g2 at 0.20..0.25 V: XMN5 and XMN8 both 0.07 V out of triode at fast
* class-AB bias stacks: vabn = Vgs(MND1) + Vgs(MND2), vabp = avdd - Vsg(MPD1) - Vsg(MPD2), 10 uA each
XMP11 vabn ib   avdd avdd sg13_hv_pmos w=32u l=1u ng=4    ; 10 uA into the nmos stack
XMND2 vabn vabn xn   avss sg13_hv_nmos w=4u l=0.5u ng=1   ; replica of MABN
XMND1 xn   xn   avss avss sg13_hv_nmos w=36u l=0.6u ng=3  ; 1/6.7 of MNO at its length: 67 uA at rest by the ratios
XMN12 vabp nb   avss avss sg13_hv_nmos w=8u l=1u ng=1     ; 10 uA out of the pmos stack
XMPD2 vabp vabp xp   avdd sg13_hv_pmos w=8u l=0.5u ng=1   ; replica of MABP
XMPD1 xp   xp   avdd avdd sg13_hv_pmos w=72u l=0.4u ng=6  ; 1/6.7 of MPO
* input pairs
XMPT  ps   ib   avdd avdd sg13_hv_pmos w=352u l=2u ng=32  ; P tail 50 uA; 2 um long so that it holds over supply and CM
XMNT  ns   nb   avss avss sg13_hv_nmos w=60u l=2u ng=6    ; N tail 50 uA; at 1 um it gave 61 uA at the top of the range
XM1   f2   inp  ns   avss sg13_hv_nmos w=100u l=2u ng=10  ; W L = 200 um2: 0.7 mV pair sigma (7 mV um)
XM2   f1   inn  ns   avss sg13_hv_nmos w=100u l=2u ng=10  ; pair half
XM3   g2   inp  ps   ps   sg13_hv_pmos w=120u l=0.8u ng=12 ; W L = 96 um2 (>= 85); W/L 150 about matches the nmos K
XM4   g1   inn  ps   ps   sg13_hv_pmos w=120u l=0.8u ng=12 ; pair half; own well at ps: no body effect over CM
* electronic zener between the tails (Hogervorst, Tero, Huijsing, IEEE JSSC, July 1996)
* MS compares the zener current with MR's and MSH shunts the rest of the tail current from ps to ns, so that
* Vsg(P pair) + Vgs(N pair) stays at the zener voltage wherever both pairs conduct and the total gm is nearly flat.
* The pairs work in moderate inversion, where a stiff zener lets the pair that turns on reach a fifth of its gm
* while the other still has its whole tail: a UGF peak of 20 % at each hand-over. The shunt current therefore
* flows through RS and RS2, which raise the zener voltage by about 40 mV from the hand-over edges, where the shunt
* is off, to mid-range. The pairs' gm/Id at mid-range falls further with temperature than at their single-pair
* currents, so the reference that sets the zener current rises with temperature through MR's source resistor.
XMZP  z    z    ps   ps   sg13_hv_pmos w=30u l=0.8u ng=3  ; 1/4 of a P-pair device
XMZN  z    z    nz   avss sg13_hv_nmos w=25u l=2u ng=3    ; 1/4 of an N-pair device, same body as the pair
XMS   r    z    nz   avss sg13_hv_nmos w=25u l=2u ng=3    ; senses the zener current (1:1 with MZN)
XMR   r    ib   xr   avdd sg13_hv_pmos w=8.8u l=2u ng=1   ; 1.0 uA reference at tt; 2 um long so that it holds over supply
XRR   avdd xr   avss rhigh w=1u l=7.8u                    ; ~11 kOhm of degeneration: 0.87 / 1.0 / 1.15 uA at slow / tt / fast
XMSH  nz   r    ps   ps   sg13_hv_pmos w=8u l=0.4u ng=1   ; shunt, up to 35 uA; wide so that MS keeps 0.09 V above Vdsat at fast
XRS   nz   nzr  avss rsil w=0.5u l=53.5u                  ; ~0.75 kOhm, +3100 ppm/K: the zener voltage's rise grows when hot
XRS2  nzr  ns   avss rppd w=2u l=5.75u                    ; ~0.75 kOhm: the rest of the 1.5 kOhm
* N-pair current replica
* The replica returns the N pair's current to f1/f2, so that the summing branches and the class-AB control carry the
* same current at every CM; without it the output quiescent current changed 5x over CM.
XMNRA nr   inp  ns   avss sg13_hv_nmos w=12.5u l=2u ng=2  ; 1/8 of an N-pair device on each input: the pair's
XMNRB nr   inn  ns   avss sg13_hv_nmos w=12.5u l=2u ng=2  ; common-mode current, no signal into the fold
XMPR  nr   nr   avdd avdd sg13_hv_pmos w=16u l=2u ng=2    ; mirror diode
XMPR1 f1   nr   avdd avdd sg13_hv_pmos w=64u l=2u ng=8    ; x4: returns one side's N-pair current to f1
XMPR2 f2   nr   avdd avdd sg13_hv_pmos w=64u l=2u ng=8    ; x4: to f2; at 32/2 um it fell into triode at the top of the range
* folded-cascode summing
XMP5  f1   ib   avdd avdd sg13_hv_pmos w=144u l=2u ng=16  ; 20 uA; L = 2 um for the DC gain at 0.1 V and for matching
XMP6  f2   ib   avdd avdd sg13_hv_pmos w=144u l=2u ng=16  ; 20 uA
XMP7  n7   vbp2 f1   f1   sg13_hv_pmos w=64u l=1u ng=8    ; cascode; own well: no body effect, Vsd headroom under MPO's Vsg
XMP8  a    vbp2 f2   f2   sg13_hv_pmos w=64u l=1u ng=8    ; cascode, output branch
XMFP  n7   vabp n7b  avdd sg13_hv_pmos w=8u l=0.5u ng=1   ; floating source in the mirror branch, as MABP
XMFN  n7b  vabn n7   avss sg13_hv_nmos w=4u l=0.5u ng=1   ; as MABN
XMABP a    vabp b    avdd sg13_hv_pmos w=8u l=0.5u ng=1   ; class-AB control: 10 uA each at rest
XMABN b    vabn a    avss sg13_hv_nmos w=4u l=0.5u ng=1
XMN7  n7b  vbn2 g1   avss sg13_hv_nmos w=32u l=1u ng=4    ; cascode of the mirror branch
XMN8  b    vbn2 g2   avss sg13_hv_nmos w=32u l=1u ng=4    ; cascode, output branch
XMN5  g1   n7b  avss avss sg13_hv_nmos w=64u l=1u ng=8    ; low-voltage mirror: 20..50 uA (branch + P-pair side)
XMN6  g2   n7b  avss avss sg13_hv_nmos w=64u l=1u ng=8
* class-AB output and Miller compensation with nulling resistors
XMPO  out  a    avdd avdd sg13_hv_pmos w=480u l=0.4u ng=48 ; near weak inversion at rest: swings to 0.1 V of avdd
XMNO  out  b    avss avss sg13_hv_nmos w=240u l=0.6u ng=24 ; 0.6 um: with 0.45 um its DIBL doubled the current over CM
XRZA  a    ca   avss rppd w=1u l=14u                       ; ~3.5 kOhm nulling resistor: LHP zero near 2x UGF
XCCA  ca   out  cap_cmim w=29u l=29u                       ; 1.27 pF Miller to MPO's gate
XRZB  b    cb   avss rppd w=1u l=14u                       ; ~3.5 kOhm
XCCB  cb   out  cap_cmim w=29u l=29u                       ; 1.27 pF Miller to MNO's gate
.ends rrbuf
