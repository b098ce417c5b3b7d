# Model bench time: one transient

The plan gives the model bench's block simulations about a minute at tt on one thread. The first cut put the
front end's calibration sample, the tracking ramp, the seven memory steps and their three long-track references
into one transient of the whole track load (42 us, 5 ns largest step, Sparse), with the buffer, array, noise
and comparator decks beside it in a second ngspice run.

| Change | Figure | Run |
|---|---|---|
| one transient, 5 ns largest step | 294 s for the transient, 15433 time points; the small decks 31 s beside it | bench/modelsim.py's track deck on the tt header, nominal |

Where the time goes: about 1000 time points in the first 0.5 us (the calibration sample, cal falling, track
restarting) and 400 to 550 points at each sample and each track start of a memory step, at about 28 ms a point
with the 1024 unit capacitors' internal nodes in the matrix. The quiet stretches took 100 points each 0.5 us.
