# Trim sample time: the comparator deck

The comparator deck took 72 s for 36 decisions (nominal run at tt), about 2 s a 250 ns cycle; 64 operating
points for the multiplexer reads took 24 s more.

| Change | Figure | Run |
|---|---|---|
| `option reltol=1e-3` in the deck | 11 s against 19 s for 10 decisions, but the threshold at 10000 moved 0.047 mV (allowed 0.02) | comparator deck, tt, nominal, code 10000 |
| `option klu` | 42 s against 38 s (slower) | comparator deck, tt, nominal, 22 cycles |
| `option trtol=20` | 39 s against 30 s, more time points | comparator deck, tt, nominal, 22 cycles |
| one `op` for each code and state (64) | 24 s, 255 iterations each | comparator deck, tt, nominal |
| one `dc` sweep over the 64 states (bench sources add each bit of the sweep index) | about 1 s | comparator deck, tt, nominal |
| searched codes 5 (36 decisions) to 2 (13 decisions), the first bracketed about a prediction read before any ck, the gain from the two searched codes and checked against the preamplifier's gains | comparator deck 38 s | signoff sim trim, tt, nominal, commit 42b3ac6 |

About 230 time points of each decision cycle fall at the two ck edges (the StrongARM's regeneration and
reset), so a decision costs 1.5 to 2 s whatever the rest of the cycle does.
