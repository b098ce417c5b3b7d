# Model bench time: the track load's operating point

The track transient's operating point alone was measured at tt, nominal, on the extracted buffer, with `op` in
place of `tran` and `rusage all` after it. It cost 51 s and 7840 Newton iterations of the 136 to 165 s of the
transient: Newton, dynamic and true gmin stepping and source stepping failed in turn (28 s and about 5100
iterations), and the transient operating point then ran 10 us in 10 ns steps from a state with vmid at 0.09 V
(22 s). Its result was not settled either: vmid stood 7.7 uV below the value that the buffer deck's own operating
point gives.

| Change | Operating point | Figure | Run |
|---|---|---|---|
| transient operating point in 100 ns steps | more than 215 s, stopped | none | the track deck with `op`, tt |
| no Newton, gmin or source stepping, transient operating point from zero | more than 90 s, stopped | none | the same |
| Newton, then the transient operating point | more than 65 s, stopped | none | the same |
| supply ramp of 1 us or 200 ns in the transient operating point | 34 and 36 s | vcm 44 and 27 mV from the settled value | the same |
| the transient from zero supplies, ramped in 200 ns, 10 us long | 28 s | vmid 5 uV below the settled value at 10 us | the same, `tran` from zero supplies |
| nodesets on 437 nodes from the settled solution | more than 80 s, stopped; dynamic gmin stepping failed | none | the same |
| the drivers' floating stack nodes and inmux's held with `.ic` | 24 s, dynamic gmin stepping solves, 1228 iterations | vmid within 0.9 uV of the buffer deck's | the same, `tran` of 2 ns |
| the same, the first Newton attempt skipped (`optran 0 1 1`) | 13 s, 578 iterations | the same | the same |
| the same with source stepping alone (`optran 0 0 1`) | 29 s, 1329 iterations | the same | the same |
| the same with the nodesets | dynamic gmin stepping failed | none | the same |

Kept: the floating nodes are held with `.ic` through the operating point and released when the transient starts,
and the first Newton attempt is skipped. Newton fails on the whole load even when it starts from the settled
solution, which points at the nodes that only leakage defines. Held at avss, the nominal run stopped at 14.3 us
with 'timestep too small' at avdd; held where the old transient operating point left them (2/3 and 0.29 of vdd),
the nominal and two mismatch samples at tt and the nominal runs at slow and fast ran through under the first
setting, where the first sample had stopped at 0.43 us under the first two settings before. KLU in place of
Sparse took 103 s of CPU for the nominal transient against 98 s, and was not kept. The track deck alone took
157.6 s of CPU before the change and 97.6 s after it, each run alone at tt, nominal.

The front end's offset at tt moved by 50 uV against the old deck, 1682.5 against 1632.5 uV. Both decks were run
again over the first 300 ns with reltol 1e-5 and 1 ns steps: the old deck gives 1682.0 uV and the new one 1681.9
uV. The old figure was 50 uV off, since the transient started from a state that was not at rest. A 40 us transient
operating point in the old deck moved the memory errors from 28.9 and 11.0 uV to 35.4 and 7.8 uV, and the new
deck reads 33.6 and 5.2 uV: the memory errors carry a few microvolts of the integration's error.

The time points are unchanged (3499 against 3495). They are spent at the edges of the schedule: 123 at the
calibration sample's smp edge, 208 at its trk edge, 93 and 140 at smp rising and cal falling, 298 at trk rising,
about 190 at each trk fall and 300 at each trk rise of the memory steps, and 100 to 140 at each other smp edge.
The ramp takes 301.

Moving cal's fall from 400 ns to smp's rise at 305 ns, so that two edges become one, saved 65 of the 3499 points
and moved the memory errors by 3 and 4 uV; it was not kept.
