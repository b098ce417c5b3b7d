# Trim sample time: the front end started from the track state

The front end's operating point failed Newton, gmin and source stepping at the nominal corners and fell through
to a transient operating point of 10 us, about 40 s of the deck's 54 to 64 s. The deck now starts from
nodesets: the track state's logic levels of the drivers, the trk buffer, the bus switch and the top-plate switch
(fixed in tb/trim_fe.spice), and every node of a separate operating point of the follower, its multiplexer, vmid,
vcm and the bias without the track load (tb/trim_start.spice, 1.2 s), which ngspice writes with `wrnodev`.
Newton then converges in 19 to 35 iterations at tt, slow and fast. The first search (code 10000) starts from a
bracket of 3 mV a side instead of 6 mV, on the same grid, one decision shorter.

| Change | Figure | Run |
|---|---|---|
| logic-level nodesets alone | dynamic gmin stepping, 887 iterations, 12.8 s for the operating point | fe deck, tt, nominal |
| analog nodesets alone (the follower's nodes, or all but the follower's) | dynamic gmin stepping, 850 to 990 iterations | the same |
| logic levels and every other node, rounded to 0.1 V (0.05 V in the follower) | 13 to 15 iterations, 1.2 s | the same |
| logic levels and the start's nodes (kept) | 34 iterations with the start's deck copied by hand, 19 in the bench | the same |
| `.option itl4=40` in the comparator deck | the same 4726 time points, 1136 of them rejected by the truncation error | comparator deck, tt, nominal |
| `method=trap` in the comparator deck | 9 % less CPU, the same decisions, the points before any ck 15 uV apart | the same |
| `.option klu` in the fe deck | 9 % less CPU, offset_fe 1.6 uV apart | fe deck, tt, nominal |

The nominal offset at tt moved by 0.058 mV. The transient operating point left the front end off its DC state:
with every node nodeset to the voltages that the transient operating point ended at, Newton converged at once
and gave offset_fe 1.692 mV at the top plate, the same as from the track state (1.692 mV), against 1.638 mV
after the transient operating point. The mismatch samples, whose operating points gmin stepping solved before
the change as well, agree within 0.001 mV.

CPU seconds of each deck at tt, nominal (ngspice alone, two runs side by side on the shared machine, from the
folders of `signoff sim signoff/sar10.toml trim --corner tt --samples 0`):

| Deck | Before | After |
|---|---|---|
| start | none | 1.2 s |
| fe | 64.0 s | 16.3 s |
| pair | 2.0 s | 2.3 s |
| cmp | 32.6 s, 15 cycles, 5050 time points | 32.5 s, 14 cycles, 4726 time points |
| the bench, as signoff runs it | 106.6 s | 52.1 s |

The 35 s aimed at is not met. The comparator deck is now about 60 % of a sample: 4.8 s for the sweep over the
64 trim states and about 2 s a decision cycle, most of it the StrongARM's regeneration and reset at the ck
edges.
