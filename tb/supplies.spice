* supplies, vref and ibias for the command benches' decks
* Each source rises from supply_from times its value at time zero to its value at supply_ramp; the deck sets both
* (1 and 1n from an operating point, 0 and the ramp from zero supplies). The pins see 1 Ohm and 100 pF, since
* ideal sources stopped the fast corner with 'timestep too small' at control edges.
Vavdd avdds 0 pwl(0 {supply_from*vdd} {supply_ramp} {vdd})
Ravdd avdds avdd 1
Cavdd avdd 0 100p
Vdvdd dvdds 0 pwl(0 {supply_from*dvdd} {supply_ramp} {dvdd})
Rdvdd dvdds dvdd 1
Cdvdd dvdd 0 100p
Vrefs vrefs 0 pwl(0 {supply_from*vref} {supply_ramp} {vref})
Rref vrefs vref 1
Vib ibs 0 pwl(0 {supply_from*vdd} {supply_ramp} {vdd})
Iib ibs ibias pwl(0 {supply_from*10u} {supply_ramp} 10u)
