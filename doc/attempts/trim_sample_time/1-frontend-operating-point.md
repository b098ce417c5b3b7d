# Trim sample time: the front end's operating point

The trim sample's budget is 40 s of one core; the front-end deck alone took 44 s (nominal run at tt, 117 s in
all), 31 s of it in the operating point.

| Change | Figure | Run |
|---|---|---|
| `optran 0 0 0 10n 10u 0` (no Newton, gmin or source stepping before the transient operating point) | fails: 'Transient op failed, timestep too small', trouble with node vref, at the initial time point; only the 1 ns fallback solved, in 108 s | bench/trim.py on the tt header, nominal |
| `optran 1 0 0`, `0 1 0` and `0 0 1` (one of the three stepping methods only) | each fails the same way | fe deck alone, tt, nominal |
| `option itl1=1000`, `option gmin=1e-10` | Newton and gmin stepping still fail; 40 s and 32 s | fe deck alone, tt, nominal |
| no operating point: `tran ... uic` from `.ic v(vmid)=1.25 v(vcm)=1.25`, sampling at 3 us or 5 us | 21 s and 23 s, but offset_fe 22.97 and 3.41 mV against 1.65 mV settled | fe deck alone, tt, nominal |
| read 60 ns after trk falls instead of 150 ns | offset_fe 1.679 against 1.647 mV (0.032 mV apart, more than the 0.02 mV allowed) | fe deck alone, tt, nominal |
| smp falls 10 ns after the operating point instead of 100 ns | 1.6467 against 1.6456 mV: kept | fe deck alone, tt, nominal |

The transient operating point works only from the state that failed source stepping leaves, so the full
sequence (`optran 1 1 1 10n 10u 0`) stays first.
