# Model bench time: solver settings for the track transient

In the CI run of d4f4235, 8 of the first 24 mismatch samples stopped their track transient with 'timestep too
small' at avdd, at a control edge (trk rising at 0.43, 11.76 and 16.88 us, smp falling at 8.88 and 14.01 us,
14.32 us), and ran it again under the next solver setting. Sample 4 at tt stopped at 16.88 us under the first
three settings and ran a fourth time with 5 ns steps. Each stopped run costs up to a whole run, so these retries
are a large part of the model bench's time in CI.

Each setting below ran the track deck of sample 4 at tt as that CI run wrote it (schematic, rrbuf's extracted core), with the first setting's
operating point and 50 ns steps, one ngspice process each, six side by side on the 8-core machine.

| Setting | Result | CPU | Time points (accepted + rejected) |
|---|---|---|---|
| as in the bench | stopped at 16.88 us, avdd | 156 s | 3048 + 996 to the stop |
| `option itl4=100` | stopped at 16.88 us, avdd | | |
| `option method=trap` | stopped at 14.31 us, avdd | | |
| largest step 20 ns | stopped at 11.76 us, avdd | | |
| `option vntol=1e-6 chgtol=1e-16` | ran to the end | 359 s | 8008 + 2786 |
| `option trtol=1` | ran to the end | 293 s | 6440 + 2253 |

The two settings that ran to the end take about twice the time points of a whole run with the bench's setting,
so as the first setting they would cost more than the retries they save. None was kept. The cause of the stops at
the control edges, which no setting tried here removes at the bench's cost, is not found.
