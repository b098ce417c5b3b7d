# buf_ac time: KLU and no first Newton attempt

On top of the first attempt, the solver was changed to KLU (`option klu`), and the first Newton attempt from zero
was skipped (`optran 0 1 1 10n 10u 0`). That attempt converged at none of the 45 points of the three corners.

| Change | tt | slow | Largest figure difference | Run |
|---|---|---|---|---|
| no first Newton attempt, Sparse | not run | 159 s, two points in the transient operating point (43 s and 49 s) | UGF 0.0015 %, DC gain 0.001 dB | ngspice on the deck that signoff wrote |
| KLU, first Newton attempt kept | 58 s (fast 47 s) | a point in the transient operating point, stopped | DC gain 0.007 dB at tt and fast | the same |
| KLU, no first Newton attempt | 52 to 55 s (fast 40 s) | gmin and source stepping failed at CM 1.3 V and the transient operating point ran for more than 17 min, stopped | DC gain 0.007 dB at tt and fast | the same |

The figures are within the tolerances (UGF 0.5 %, phase margin 0.3 deg, DC gain 0.3 dB, quiescent current 1 %),
but the dynamic gmin stepping from zero lands on a different path with any change of solver or of the iterations
before it, and at slow that path failed at CM 1.3 V. The transient operating point then costs 45 s to more than
17 minutes a point. Not kept. Other settings of the stepping tried at tt on CM 0.1, 1.6 and 3.2 V
(`gminfactor` 3 and 100, `itl1=400`, `itl2=200`, source stepping alone, spice3 gmin stepping in 4 to 10 steps)
took as many iterations or more, and spice3 gmin stepping fell through to the transient operating point.
