# Model bench time: the two largest memory steps in one transient

The memory steps were cut to the two largest, 0.1 to 2.4 V and back, after the ramp in one transient of the whole
track load. The comparator, buffer, array and noise decks run beside it, one after another.

| Change | Figure | Run |
|---|---|---|
| one transient with two steps | 94 s at tt (transient 93 s, comparator 25 s, small decks 6 s beside it), 3513 time points | `signoff sim signoff/sar10.toml model --corner tt --samples 0`, with a sine run beside it |
| the same with each step holding the previous code for 3 cycles instead of 11 | 91 s, memory error 30.8 uV against 33.6 uV | the same |

Of the 3513 time points, 891 fall in the first 0.5 us (the calibration sample and cal falling), about 300 in the
ramp, and 400 to 460 at each start of a conversion and each start of track. The quiet cycles cost little, so the
steps keep a conversion's 11 cycles. The minute is not met.
