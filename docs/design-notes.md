# Design notes: failures met on the way, with cause and fix

Each entry: what failed, the run or check that showed it, its cause, and the fix.

## Benches and tools

1. **Wire-load comments broke the netlist.** A trailing `* wire` after a capacitor card made ngspice read the rest
   of the line as parameters ("unknown parameter") and void the run. Cause: ngspice takes `*` as a comment only at
   the start of a line (`;` starts an inline comment). Fix: every estimated wire load is a plain capacitor line
   directly below a comment line `* wire: ...`.
2. **startup's "latest of seven" did not parse.** The first deck used a conditional expression `(a > b) ? a : b`
   in .control, and a vector named `all`. Cause: ngspice 45's .control language has no conditional expression and
   `all` is a reserved word. Fix: the seven band-exit times go into one vector (`let tset = vector(7)`) and
   `vecmax(tset)` takes the latest.
3. **Corner parameters inside .control.** `{tend}` and `{vdd}` are not expanded inside .control. Fix: measures
   that need a parameter are `.meas` cards in the netlist, and .control reads supplies from vectors.
