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
4. **The whole converter has no DC operating point in ngspice.** Newton, gmin and source stepping fail on the
   macro; ngspice's transient operating point then works for the analog half alone (about 2 minutes) but fails
   with the sequencer's d_cosim in the deck. Cause: the dacdrv break-before-make NOR3 stacks (three pmos in
   series, each off) leave nodes with almost no conductance, worst at -40 C. Fix: the adc bench starts from zero
   and ramps avdd, dvdd, vref and ibias over 2 us (reset held), and every run carries `rshunt=1e12` (1 pA/V from
   each node to ground), with which the track load's operating point converges in seconds at every corner. The
   shunt drains about 1.2 nA from the top plates (1025 capacitor nodes at 1.2 V): 0.5 uV over a conversion.
   At 1e10 it drained 115 nA and moved the comparator's input, so it is not lower.
5. **The sequencer ran at twice the clock.** The first adc run gave cal_done 24 cycles after reset release
   (48 expected) and a valid every 8 cycles. Cause: the adc_bridge passes X between in_low and in_high, and Icarus
   takes 0->X and X->1 as two rising edges. Fix: one threshold, in_low = in_high = dvdd/2.
6. **Every control sat at dvdd/2 and the macro drew 1.75 mA.** The sequencer's outputs were wired to the kit
   buffers' output pins: sg13g2_buf_2's pin order is X A VDD VSS (output first). Fix: `Xbf d_x a_x dvdd 0
   sg13g2_buf_2`. The supply current fell to about 0.4 mA.

## Blocks

7. **tgsw and topsw were open while their control was high.** The driver chain after the lvlup was one inverter
   too long. Fix: the first driver stage takes the lvlup's other output. The open top plate had also made the
   track load's operating point fail.
8. **dacdrv's first cut overlapped avss and vref by 9 ps at fast (n = 1).** The NOR3 read a gate still near 0.9 V
   as off. Fix: NOR3 pull-downs 0.5 -> 2 um, stack pmos 3 -> 2 um, so that its threshold sits near Vt; the gap is
   now at least 58 ps (tb/blk_dacdrv.spice, fast).
9. **The sampling path's delay changed 0.42 ns over 0.1..2.4 V at slow** (limit 0.4 ns) with tgsw 110/440 um and
   bus switches of 0.125 um a unit. Fix: both 1.4x wider; 0.33 ns (tb/blk_track.spice, slow).
10. **Comparator kickback put its threshold outside the trim range.** The first sacomp (StrongARM directly on the
    floating top plate) dipped top by 71 mV against 9 mV on vcm: a +68 mV threshold at tt. Fix: a static pmos
    preamplifier carries the main and trim pairs, with a pmos StrongARM behind it.
11. **Duplicate instance names in sacomp** (XL1..XL4 both latch devices and trim level shifters): ngspice took it
    silently. Fix: latch devices renamed XK*.
12. **Latch memory and output load moved the threshold.** The SR latch on x/y moved the threshold by 1.3 mV toward
    the other decision, and lvldn loading q alone shifted it by 5.5 mV. Fix: three inverters on each of x and y,
    equal loads on both latch outputs.
13. **Comparator offset 5.0 mV rms** (6 samples, tt) with diode preamp loads (gain 2.2) and small latch devices.
    Fix: cross-coupled half-width loads (gain 5.4) and doubled latch devices: 1.7 mV rms (6 samples).
14. **trim bench: ngspice stop and resume.** `stop when time = X` missed stops (fix: `>` and `delete all`); a dc
    source altered mid-run is an ideal step and stopped the run with "timestep too small" (fix: the altered
    sources are pulses with 2 ns ramps); stop messages cut into echoed result lines (fix: stderr to its own file).
15. **rrbuf's output quiescent current varied 38..198 uA over CM.** The summing branch lost the N pair's current,
    so the class-AB control shifted with CM. Fix: a quarter-size N-pair replica feeds that current back into the
    folding nodes.
16. **rrbuf's top cascodes sat in triode at fast** (0.05 V across) under the output pmos's gate drive. Fix: branch
    current halved to 20 uA, wider cascodes in their own wells, a higher cascode bias (MPC 16u/2u).
17. **rrbuf's UGF stepped from 17.5 MHz (P pair alone) to 26 MHz (both pairs).** The P pair was weaker and the
    zener voltage too high. Fix: P tail 50 uA and zener reference 1.9 uA; the spread over 0.1..2.7 V is 14% at tt.
18. **Cascode (Ahuja) compensation** raised the phase margin by about 15 degrees but made the P-only UGF 1.5x the
    mid value, the two gates decoupling at high frequency. Kept plain Miller with nulling resistors.
19. **buf_ac voided itself at high CM at tt and at low CM at slow, and rrbuf was taken to have a dead operating
    point there.** Where gmin and source stepping failed, the deck fell back on ngspice's transient operating point
    (optran) with a 1 us supply ramp, and ended in a state with a loop gain of about -170 dB. Two faults of the
    bench, not of rrbuf: the loop was opened for AC by 1 GH from out to inn and 1 F to the AC source, so during the
    transient the loop stood open with inn held at 0 V (out ended at the rail); and ngspice-45's optran with a ramp
    time leaves every current source at zero (a 10 uA source into 50 kOhm reads 0 V after it, 0.5 V without the
    ramp), so ibias was dead. A plain follower at 2.9 V at tt solves to out = 2.9000 V with the normal bias. Fix:
    the loop is opened by a series voltage injection (0 V at DC, 1 V AC, from out to inn), the transient operating
    point runs 10 us with no ramp, and vntol 1e-5 and chgtol 1e-15 as in the adc bench (with the defaults it
    stopped at 1.9 V at slow). buf_ac then measures every CM at tt (UGF spread 13.5%, least phase margin 59.7 deg,
    signoff sim buf_ac at tt).
20. **The trim bench's operating point failed on some mismatch samples.** In the first CI run 2 of 20 tt samples
    stopped in the front-end deck ('Transient op failed, timestep too small') and one slow sample read a
    decision 5 ns before its planned stop (at the cycle boundary, where q already holds the decision). Cause: the
    drivers' floating NOR3 nodes (item 4); tighter vntol and chgtol fix those samples but fail 3 others. Fix: the
    bench tries the default solver settings, then the tight ones (bench/trim.py, SOLVERS), and accepts a read
    from the cycle boundary on; signoff sim trim at tt then ran all 20 samples.
21. **The adc bench stopped at the fast corner** with 'timestep too small' at a control edge (13.5 us, d_b9)
    under the default vntol and chgtol (a bench/adc.py run at fast). Fix: vntol 1e-5 and chgtol 1e-15 in the
    bench's deck; the CI run of 87f714c then converted at fast (largest code error 0.65 LSB).
22. **buf_ac took 11 minutes at tt and voided itself at 2.8 V.** A fresh operating point at each of the 35 CM
    points (alterparam and reset) needed gmin stepping each time. Fix: the input source is altered in place
    and a transient operating point (optran) stands behind gmin and source stepping; about 4 minutes at tt
    (item 19 for that operating point's own faults).
23. **rrbuf's phase margin fell to 53 deg at fast near the upper transition** (CM 3.2..3.4 V at 3.6 V, where the
    P pair turns off and the UGF rises to 25 MHz), and buf_step overshot by 21.9% on the -20 mV step at VDD-0.2 V
    (limit 20%). Cause: 0.94 pF Miller capacitors with 2 kOhm nulling resistors left the LHP zero near 4x UGF.
    Fix: 1.1 pF (27 x 27 um) and 3 kOhm (rppd 1 x 12 um); at fast the least phase margin is 64.6 deg and the UGF
    17.2..23.6 MHz (spread 18.0%, limit 20), overshoot 9.7%; tt 72.2 deg, slow 76.6 deg (signoff sim buf_ac and
    buf_step at each corner). Rejected: 1.18 pF with 3 kOhm, which gave 67 deg at fast but a UGF of 16.7 MHz at
    0.1 V, nearer the plan's 15 MHz floor.
24. **A trim sample's front end found no operating point after the compensation change** (CI run of 1a1c734: tt
    sample 15 stopped in the front-end deck with 'Transient op failed, timestep too small' at vref, under both
    solver settings of item 20; with 0.94 pF / 2 kOhm it had solved). Fix: a third setting, the transient
    operating point in 1 ns steps (bench/trim.py, SOLVERS); the sample then solves (bench/trim.py on that sample's header; front-end offset 1.94 mV; the default
    and the tight tolerances agree to 0.012 mV with 1 ns steps).
25. **The planted Miller-to-avss fault was not caught cleanly at slow.** On the faulty rrbuf, buf_ac's operating
    point at CM 0.8 V at slow stopped ('Transient op failed'), ngspice went on with the previous point's AC data,
    and the row errored instead of failing (the other points: least phase margin 44.6 deg; tt 39.6 and fast
    35.3 deg, limit 55). The error line is what stops the stale figure from passing. Not fixed: the case stands
    in signoff/pending as a listed miss (CI runs of 1a1c734 and f181907, fault run of buf_ac).
26. **The adc bench stopped again at the fast corner after the compensation change** (CI run of 1a1c734: 'timestep
    too small' at 48.5 us on the trim level shifter's inverter node in the comparator, during the calibration
    after the short reset; tt and slow converted). A 0.3 fF wire load on that node moved the stop to 13.5 us, on
    the dvdd source's current (signoff sim adc --corner fast). Cause: ideal supply sources feeding the edges of the kit buffers and the level
    shifters. Fix: each supply reaches the macro through 1 Ohm with 100 pF at its pins, the supply's source
    impedance and decoupling (bench/adc.py); the wire load was not kept. The CI run of f181907 then converted at
    every corner (largest code error 0.54 / 0.54 / 0.67 LSB at tt / slow / fast).

Figures in this file are from the schematic; each names its bench, or the trim or adc bench where none is named.
