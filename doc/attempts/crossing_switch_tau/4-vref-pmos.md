# MSB driver's time constant to vref: a wider vref pmos

The figure is blk_dacdrv's msb_tau_ref_ns, the time constant of the MSB's bottom plate rising from avss to vref,
taken between 80 % and 95 % of the move (plan 1.0 ns).

Changed: the vref pmos in dacdrv from 0.0625 um to 0.078 um a unit (32 um to 40 um at n = 512), its gate driver
unchanged. 0.0875 um a unit was tried as well.

| Figure | tt | slow | fast | ss, 125 C, 2.7 V |
|---|---|---|---|---|
| MSB tau to vref, as built (ns) | 0.856 | 0.866 | 0.838 | 1.134 |
| MSB tau to vref, 0.078 um (ns) | 0.688 | 0.697 | 0.675 | 0.911 |
| MSB tau to vref, 0.0875 um (ns) | | | | 0.814 |
| MSB tau to avss, 0.078 um (ns) | 0.515 | 0.560 | 0.553 | 0.967 |
| least gap, avss off to vref on, MSB / LSB, as built (ns) | 0.265 / 0.077 | 0.334 / 0.107 | 0.250 / 0.058 | 0.431 / 0.132 |
| the same, 0.078 um (ns) | 0.273 / 0.077 | 0.341 / 0.107 | 0.258 / 0.058 | 0.441 / 0.132 |
| charge from vref while the MSB falls to avss, as built (pC) | 0.059 | 0.058 | 0.064 | 0.060 |
| the same, 0.078 um (pC) | 0.074 | 0.074 | 0.080 | 0.077 |
| switch part of blk_track, largest / change, 0.078 um (ns) | 0.628 / 0.105 | 1.271 / 0.328 | 0.620 / 0.087 | 1.964 / 0.375 |

0.078 um meets 1.0 ns at the crossing with 9 % to spare and lowers the figure at the three corners. The
break-before-make gaps grow slightly, since the larger gate takes longer to turn on. The costs are 25 % more charge
drawn from vref as the MSB's vref pmos turns off (its gate's feedthrough, 0.015 pC more, or 0.75 mV on vref's 20 pF
of decoupling until the source restores it), a 25 % larger gate for the unchanged driver, and 8 um more drain
junction on the MSB's bottom plates, which does not move blk_track's switch figures. Kept in commit 4a90dab, whose
message gives the buffer and trim figures with it.

Runs: blk_dacdrv as an ngspice 45 deck at each corner on the schematic of commit 8b7b23b with the change; `signoff
sim tb/crossings.toml blk_dacdrv --corner ss_hot_2v7` on the changed schematic gives 0.911 ns, gaps 0.132 / 0.441
ns.
