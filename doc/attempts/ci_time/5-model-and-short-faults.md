# CI time: the error model, with buf_ac's one solve a point and faults on short benches

Changed: the model bench runs its block simulations one at a time, with only the two largest memory steps. buf_ac
solves each CM point's operating point once, in its ac analysis (doc/attempts/buf_ac_time/). The rrbuf Miller
fault is aimed at buf_step, which takes half buf_ac's time, and the array's fault at the model's one nominal row.

| Run | Wall time | Core-minutes | Verdict |
|---|---|---|---|
| CI run of 91a0204 (model samples as two simulations each, with other simulations on the machine) | 64.0 min | 344 | sar10 SIGNOFF FAIL: a model sample at fast stopped under every solver setting |
| CI run of 81d3e05 (model runs one simulation at a time, 5 ns fallback step; a sine run beside CI for 47 min) | 58.3 min | 338 | SIGNOFF PASS for both |

buf_ac alone at tt fell from 153 s to 79 s, and the faults took 132 s against 250 s in the CI run of bbaa2f7, but
the model's 31 runs and the adc bench's three model runs add far more than that saves: 338 core-minutes against
217. The budget is not met.
