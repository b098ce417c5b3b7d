# Design notes: failures met on the way, with cause and fix

## Benches and tools

1. **Wire-load comments broke the netlist.** A trailing `* wire` after a capacitor card made ngspice read the rest
   of the line as parameters ("unknown parameter") and void the run. Cause: ngspice takes `*` as a comment only at
   the start of a line (`;` starts an inline comment). Fix: every estimated wire load is a plain capacitor line
   below a comment line `* wire: ...` that labels it or its group.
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
    drivers' floating NOR3 nodes; tighter vntol and chgtol fix those samples but fail 3 others. Fix: the
    bench tries the default solver settings, then the tight ones (bench/trim.py, SOLVERS), and accepts a read
    from the cycle boundary on; signoff sim trim at tt then ran all 20 samples.
21. **The adc bench stopped at the fast corner** with 'timestep too small' at a control edge (13.5 us, d_b9)
    under the default vntol and chgtol (a bench/adc.py run at fast). Fix: vntol 1e-5 and chgtol 1e-15 in the
    bench's deck; the CI run of 87f714c then converted at fast (largest code error 0.65 LSB).
22. **buf_ac took 11 minutes at tt and voided itself at 2.8 V.** A fresh operating point at each of the 35 CM
    points (alterparam and reset) needed gmin stepping each time. Fix: the input source is altered in place
    and a transient operating point (optran) stands behind gmin and source stepping; about 4 minutes at tt
    (that operating point's own faults are in the note on buf_ac voiding itself at high CM).
23. **rrbuf's phase margin fell to 53 deg at fast near the upper transition** (CM 3.2..3.4 V at 3.6 V, where the
    P pair turns off and the UGF rises to 25 MHz), and buf_step overshot by 21.9% on the -20 mV step at VDD-0.2 V
    (limit 20%). Cause: 0.94 pF Miller capacitors with 2 kOhm nulling resistors left the LHP zero near 4x UGF.
    Fix: 1.1 pF (27 x 27 um) and 3 kOhm (rppd 1 x 12 um); at fast the least phase margin is 64.6 deg and the UGF
    17.2..23.6 MHz (spread 18.0%, limit 20), overshoot 9.7%; tt 72.2 deg, slow 76.6 deg (signoff sim buf_ac and
    buf_step at each corner). Rejected: 1.18 pF with 3 kOhm, which gave 67 deg at fast but a UGF of 16.7 MHz at
    0.1 V, nearer the plan's 15 MHz floor.
24. **A trim sample's front end found no operating point after the compensation change** (CI run of 1a1c734: tt
    sample 15 stopped in the front-end deck with 'Transient op failed, timestep too small' at vref, under both
    two solver settings of the trim bench; with 0.94 pF / 2 kOhm it had solved). Fix: a third setting, the transient
    operating point in 1 ns steps (bench/trim.py, SOLVERS); the sample then solves (bench/trim.py on that sample's header; front-end offset 1.94 mV; the default
    and the tight tolerances agree to 0.012 mV with 1 ns steps).
25. **The planted Miller-to-avss fault was not caught cleanly at slow.** On the faulty rrbuf, buf_ac's operating
    point at CM 0.8 V at slow stopped ('Transient op failed'), ngspice went on with the previous point's AC data,
    and the row errored instead of failing (CI runs of 1a1c734 and f181907). Fix: buf_ac on 15 CM points, where
    every point solves under the fault: least phase margin 36.7 / 41.2 / 33.1 deg at tt / slow / fast (limit 55).
26. **The adc bench stopped again at the fast corner after the compensation change** (CI run of 1a1c734: 'timestep
    too small' at 48.5 us on the trim level shifter's inverter node in the comparator, during the calibration
    after the short reset; tt and slow converted). A 0.3 fF wire load on that node moved the stop to 13.5 us, on
    the dvdd source's current (signoff sim adc --corner fast). Cause: ideal supply sources feeding the edges of the kit buffers and the level
    shifters. Fix: each supply reaches the macro through 1 Ohm with 100 pF at its pins, the supply's source
    impedance and decoupling (bench/adc.py); the wire load was not kept. The CI run of f181907 then converted at
    every corner (largest code error 0.54 / 0.54 / 0.67 LSB at tt / slow / fast).

## Corners, mismatch and the sign-off's time

27. **startup could not fail on a dead state.** Its settled values were taken from the run itself, so a block stuck
    at zero current read as settled. Fix: absolute bands on the final vmid, vcm - vmid, the buffer output - vmid,
    the three bias currents (read from the mirror devices) and the AVDD current, each a project row; the settle
    time counts the bias currents themselves. A planted fault, the vcm follower's mirror gate on avss, now fails
    startup_vcm (-730 mV against -200..+50 mV) and startup_bias_follower (signoff sim startup at tt on the
    patched copy).
28. **rrbuf's cascodes were in triode at fast, and the DC loop gain was 69 to 72 dB at 0.1 V.** vbn2 came from a
    weak 1.5/2 um diode whose overdrive grows with temperature, so g1/g2 rose to 0.40 V, while the output nmos
    gate at the top of XMN8 fell with Vt to 0.53 V. Fix: XMNC 3/2 um, which puts g1/g2 at 0.25 / 0.22 / 0.20 V at
    fast / tt / slow. The gain at 0.1 V at fast was then 78.5 dB, and XMP5/XMP6 went from 64/1 to 144/2 um for
    output resistance: 81.1 dB (signoff sim buf_ac at fast).
29. **Wider replica mirrors raised the UGF peak at the upper transition** (XMPR1/2 at 64/2 um: 24.0 MHz at 3.2 V
    against 19.9 MHz at mid-range at fast, a spread of 21.8 %). Fix: they stay at 32/2 um; their headroom is short
    only above CM 3.3 V at fast, outside the input range.
30. **The zener sense device was at the edge of triode at fast** (0.12 V against a Vdsat of 0.15 V at CM 0.8 V),
    because the shunt needed a large Vsg for its 30 uA. Fix: XMSH 4 -> 8 um, 0.24 V across the sense device.
31. **A failed operating point in buf_ac let the last point's AC data through again** (at slow, CM 0.7 V, with the
    transient operating point in 100 ns steps: the 0.7 V line repeated the 0.6 V figures). Fix: each point prints
    its AC plot's name and bench/bufac.py fails the run when a name repeats; the transient operating point stays
    at 10 ns steps.
32. **buf_ac voided itself at tt.** The test `if $last ne none` made ngspice look for a vector named none, and any
    ngspice error voids a run. Fix: the DC sweep between points that needed it was removed, which also halved the
    bench's time.
33. **zener_step found no operating point at slow** with the transient operating point in 100 ns steps ('timestep
    too small' at vref). Fix: 10 ns steps, as in buf_ac.
34. **The calibration left a one-sided residual.** The sequencer's search ends on the largest threshold below the
    offset, so the residual was 0 to 1 step of one sign. Fix: while cal is high the trimdac takes va one tap
    higher, so every threshold sits half a step below its conversion value and the search rounds. The residual
    over 20 samples is -0.67..+0.68 / -0.55..+0.55 / -0.67..+0.68 mV at tt / slow / fast (half a step 0.72 mV).
35. **Altering the trim and cal sources mid-run stopped the trim bench at slow and fast** ('timestep too small' at
    ibias or vref, 1.5 ns before the ramps). Fix: trim and cal are planned PWL sources; only the bottom plate is
    altered by the search.
36. **The trim search's first prediction was 23 mV off at tt.** v(top) - v(vcm) was read 4 ns after smp fell,
    during topsw's transient. Fix: a sample cycle without ck, read at 120 ns.
37. **The latch's offset moves the threshold 1.2 mV rms from the preamplifier's linear prediction**, and one of 6 tt
    samples did not bracket. Fix: the first bracket is +-6 mV with 8 decisions.
38. **Two of 20 tt comparator decks stopped at ck edges** with ideal supplies. Fix: avdd and dvdd through 1 Ohm with
    100 pF at the pins, as in the adc bench.
39. **A trimdac port net takes the parent's name** (xcmp.va, not xcmp.xtd.va), and vectors made by `let` in a dc
    plot are not seen from the transient plot. Fix: the names are the parent's, and values cross plots through
    shell variables.
40. **ngspice lower-cases the paths in a deck's model lines.** A run folder with a capital letter lost the
    sequencer ('Unable to open input file') and every measure failed. Fix: d_cosim names the compiled sequencer
    relative to the run folder.
41. **ngspice cuts trtol to 1 for the whole circuit whenever a deck holds XSPICE devices**, which doubled the time
    points of every bit cycle. Fix: `set xtrtol=7` in the adc decks, checked against the old settings
    (doc/solver-check.md: the same codes, code errors within 0.0008 LSB).
42. **Trap integration with trtol 7 stopped a mismatch sample at slow** 1.26 us into the supply ramp. Fix: gear.
43. **The first blk_dacdrv after the shared trk shifter put nine load drivers on the MSB's bus**, which read the MSB's
    tau to the bus as 0.49 ns instead of 0.36 ns. Fix: the load drivers have their own bus.
44. **rrbuf missed two rows at crossings outside the three corners** (tb/crossings.toml, buf_ac): a DC loop gain of
    76.0 dB at CM 0.1 V at ff, 125 C, 2.7 V (row 80), and a UGF spread of 20.7 % at ff, 125 C, 3.6 V with wcs
    passives (row 20). Causes: at 0.1 V the output nmos is in triode (gds 348 uS), so the second stage gives 17 dB,
    and the first stage's output resistance is set by its lower side, the mirror MN6 (46.6 uA, 0.06 V above
    Vdsat) under a 1 um cascode with gm/gds 49; the spread is the N pair's gm at CM 3.2 V, where the P tail runs out
    of headroom and the zener shunt is nearly off, over a low mid-range UGF. A mend was found (cascodes XMN7/XMN8
    80/2.5 um and a 2.0 uA zener reference: 81.3 dB and 18.6 % at those crossings), but it lowered the least phase
    margin at fast from 63.4 to 57.3 deg and raised buf_step's overshoot at fast from 11.5 to 18.4 %, thin against
    the rows at the specification's own corners before the core is even extracted. Not kept. On the extracted
    core the UGF spread at that crossing reads 17.8 % (commit 9f927cb), so only the DC gain stands in
    signoff/pending. Rejected on the way: MN5/MN6 at 128/2 um (79.3 dB, phase margin 48.6 deg at the
    crossing: the mirror pole), cascodes 96/3 um (82.1 dB, 53.4 deg), a higher vbn2 (79.5 dB).
45. **buf_ac stopped at tt once the drivers shared one trk level shifter** (CI run of c4d7f00: the transient
    operating point failed at CM 2.7, 2.8 and 3.2 V with 'timestep too small', trouble with node vref, and the rows
    had no value; the same points failed under the planted fault). Cause: vref reached the track load's drivers
    through the bench's 1 Ohm with no decoupling, a stiff node for the transient operating point. Fix: the macro's
    own vref decoupling (2 x 10 pF, as in sar_analog) in the bench; every point then solves at every corner, and
    under the fault at tt as well (signoff sim buf_ac at each corner).
46. **The 2.4 V conversion at fast reads one code higher after the calibration began to round** (+1.53 against
    +0.54 LSB, adc bench at fast). Bisected on the schematic: the old trimdac with the new rrbuf gives code 982, the
    new trimdac with the old rrbuf 983. The pin sits at 2.3974 V, 0.03 LSB below the edge of code 982, and rounding
    moves the conversion threshold by up to half a step (0.29 LSB), so the code crossed that edge. The row (3 LSB) is
    met; nothing was changed.

47. **buf_ac lost its quiescent-current figures on the extracted core**: the deck probed the output devices
    (@n.xbuf.xmpo...[ids]), and the extracted netlist renumbers devices, so every corner stopped with 'no such
    device'. Fix: copies of the output devices in the bench, their gates and drains following a, b and out through
    unity-gain controlled sources so that they load none of them. On the schematic at tt they read 119.88 uA at
    CM 0.1 V against 119.78 uA (pmos) and 119.88 uA (nmos) from the probes.
48. **The first drawn core lost 13 degrees of phase margin at fast** (buf_ac extracted: 50.1 deg at CM 3.3 V
    against 63.4 on the schematic, row 55). Cause: one Metal4 track a net in name order and every spine side by
    side at the right edge, so f1 and f2 ran next to each other over about 450 um (74 fF between them, 208 fF on
    each); g1 and g2 (53 fF) and n7 and n7b (41 fF) did the same. Without the fold nodes' wire capacitance the
    margin was 68 deg. Fix: signal tracks alternate with supply and bias tracks at 0.9 um pitch, each spine stands
    near its net's stubs with no signal spine in the next slot, and a drain's stub leaves from its device's middle.
    f1 now carries 84 fF with less than 3 fF to f2, and the margin at fast is 61.4 deg.

## Sequencer, flow and error model

49. **The sequencer's outputs were unknown until the first clock edge.** The reset test (tb/seq_reset_tb.sv, rst_n
    low from time zero) found all 9 outputs unknown at 2 ns on commit 3f02686: every register resets on an edge of
    rst_n or clk, and a reset held low from power-up makes no edge. Fix: each output also takes its reset value
    from rst_n through one gate (`cal = cal_reg | ~rst_n`, `ck = ck_enable & ~clk & rst_n`), with no cycle of the
    timing changed. The adc bench at tt gave the same codes, calibration cycles and current afterwards.
50. **The flow timed ck as data against the rising edge** and stopped in CTS (RSZ-0060) after hold repair had
    inserted 103 buffers, with -110.8 ns of setup slack on ck. Cause: ck = ck_enable & ~clk carries clk itself to
    the port. Fix: ck is timed from the falling edge like trk, and paths launched by the rising edge to ck are
    false; the hold uncertainty is 0.05 ns. The clock root then drove 16 buffers against the Liberty's fanout
    limit of 8; CTS_BUF_DISTANCE 50 gives 21 buffers in 4 levels.
51. **The sequencer's reset gates on its outputs showed -160.6 ns of setup slack** in the flow, from rst_n's input delay through
    one gate to trk and the bits. These paths matter only when reset asserts, which is asynchronous, and the
    registers behind the gates hold the reset values until the synchroniser releases them, so the release
    changes no output. Fix: the paths from rst_n to the outputs are false; the release into the synchroniser is
    still timed. Setup slack 13.56 ns, hold slack 0.127 ns (seq_flow).
52. **The model bench took 294 s a sample** in its first form: one transient of the whole track load with the
    ramp and seven memory steps. Every sample and every start of track costs 400 to 550 time points at about 26
    ms each. Fix: the two largest steps only, each way, in one transient beside the comparator and small decks:
    about 95 s. KLU was a third faster but stopped both of two mismatch samples with 'timestep too small' at
    avdd, so the transients use Sparse. Records in doc/attempts/model_sim_time/.
53. **The model bench's tracking ramp read its end points wrong.** After an abrupt turn of the ramp the lag
    overshoots by 0.5 mV for about 200 ns, which reached the levels read at each end (18.90 ns at 0.15 V against
    18.63 ns at 0.24 V). Fix: the ramp's speed eases in and out over 160 ns at each end (18.70 ns at 0.15 V).
54. **The comparator's noise deck found no spectrum**: its plot was noise2, numbered after three op plots, and a
    vector made in one op plot was gone after the next. Fix: `setplot previous`, and values carried in shell
    variables.
55. **buf_ac solved every CM point's operating point twice**, once in `op` for the quiescent current and again in
    `ac`, each by about 1000 Newton iterations of gmin stepping from zero. Fix: `option keepopinfo` and the
    currents read from the ac's own operating point, with only the read vectors saved: 79 s at tt against 153 s,
    every figure the same (records in doc/attempts/buf_ac_time/).
56. **A sine source from time zero stopped the sine bench** with 'timestep too small' at vin 10 ps into the supply
    ramp, since the sine began at 2.35 V with every supply at zero. Fix: the input waits at the power-up level
    and moves onto the sine in 20 ns while calibration holds the buffer on vmid.
57. **The sine's steepest samples differed from the model by 1 to 2 LSB** (`make sine` at tt, commit 03b3f61),
    where the peaks agreed exactly. The bench took each sample's input at the clock edge, but the array freezes
    its charge when topsw's gate falls, 3.3 to 3.6 ns later, and the input moves 0.36 LSB a nanosecond there. Fix:
    the bench reads that instant in each conversion and takes the input and its slope there. Every code then
    agrees (doc/sine.md).

## Sign-off cost

58. **The front end's offset carried a start error of 50 uV.** The whole track load's operating point failed
    Newton, gmin and source stepping and fell through to a 10 us transient operating point, which left the front
    end off its DC state: 10 ns later the trim bench sampled 1.638 mV at tt where 1.692 mV is settled, and the
    model bench 1632.5 uV against 1682.5 uV (reltol 1e-5 and 1 ns steps over the first 300 ns give 1682.0 uV from
    either start). Cause: the drivers' break-before-make gates, the shifters' latches and the nodes between two
    off devices give Newton no slope from zero. Fix: the decks start from nodesets, the track state's logic
    levels (tb/track_nodesets.spice) and every node of a small operating point of the follower, its multiplexer,
    vmid, vcm and the bias (tb/trim_start.spice); Newton then converges in 19 to 35 iterations at every corner,
    and the front-end deck took 16 s against 54 to 64 s.
59. **The shared log check failed every stop-and-resume deck.** ngspice prints 'simulation interrupted' at each
    stop of the trim search, which the runner took for a stopped run. Fix: one such line is dropped for each
    'condition met: stop' line before the check, so an interruption beyond them still fails.
60. **A warning on stderr split a line of the trim bench's log** ('mux 1 23' in two pieces, and the run failed).
    ngspice writes stderr unbuffered into the same file as its buffered stdout. Fix: stderr has a file of its
    own, and the check reads both.
61. **ngspice refused the first stop after the comparator deck's operating-point sweep** (a warning on stderr),
    since a sweep from 0 up to 63 leaves 63 as the time. Fix: the sweep runs from 63 down, in Gray code, one
    level shifter at a time, which also halves the points that need gmin stepping.
62. **The adc bench in one run a corner passed signoff's 45-minute time-out at tt** on a machine shared with three
    other simulations. The one run held all four conversions, two calibrations and the recalibration's partial
    conversion, so it lasted as long as both former runs less one ramp and calibration. Fix: the bench keeps its
    two runs side by side, and the bin centres near each end have a target of their own, `make adc-centres`.
63. **Four of twenty trim samples at fast found no threshold at 10000** ('the search did not bracket the
    threshold', CI run of d4f4235), and two model samples with them. The first code's bracket had been narrowed
    to 3 mV a side with seven decisions, on the prediction's misses at tt, and at fast the latch's mismatch puts
    the threshold further from the preamplifier's zero crossing. Fix: 6 mV a side with eight decisions again.
64. **buf_ac stepped over the input pairs' hand-over peaks.** Its 15 CM points lay 0.1 to 0.2 V apart, and the
    UGF peaks where the pairs hand over are a few tens of millivolts wide: at tt on the extracted core the points
    read a spread of 13.1 % where 10 mV steps show 20.5 % at 0.55 V, and at slow 14.6 % against 23.1 % at 0.66 V.
    Fix: base points every 0.1 V and 10 mV steps through the intervals that they pick. Each AC point starts from a
    DC sweep's solution at its CM, read in as nodesets with the track state's logic levels, and its operating
    point converges in 11 to 16 Newton iterations against about 1300 from zero; 32 base and 72 fine points took
    157 s at tt against the 15 points' 81 s, with the same UGF and phase margin at those 15 points.

## Buffer over common mode, supply and temperature

65. **rrbuf's UGF left the 20 % band at the input pairs' hand-overs and near the top of the range** (buf_ac with
    10 mV steps, extracted, commit e48e12a): +20.5 % at tt (CM 0.55 V), +23.1 % at slow (0.66 V) and -55.7 % at
    3.5 V at ss, 3.6 V, -40 C. The pairs work in moderate inversion, where the stiff zener let the pair that turns
    on reach a fifth of its gm while the other still had its whole tail. Fix: the shunt current flows through
    1.5 kOhm (RS, RS2), which raise the zener voltage by about 40 mV from the hand-over edges to mid-range. When
    hot, the pairs' gm at mid-range fell further than a single pair's, so MR's reference now rises with
    temperature through 11 kOhm of rhigh at its source (0.87 / 1.0 / 1.15 uA at slow / tt / fast), and half of the
    series resistance is rsil at +3100 ppm/K. At the top of the range at ss, 3.6 V, -40 C the replica's return
    mirrors at 32/2 um fell into triode from CM 2.9 V and the fold lost the N pair's current. Fix: 64/2 um, with
    the replica on both inputs so that it carries no signal; the upper peak that had kept them at 32/2 um is now
    held by the series resistance. The tails and MR at 1 um moved with supply and CM (the N tail 61 uA against
    50 uA at the top of the range) and are 2 um long. The output devices are 480/0.4 um and 240/0.6 um with
    replicas at 1:6.7, since the 0.45 um output nmos raised the quiescent current over CM through DIBL. In the CI
    run of 52bcd3d the extracted core's spread is 8.1 / 10.9 / 13.9 % at tt / slow / fast and at most 13.9 % at
    2.7 and 3.6 V crossed with -40 and 125 C, and the least phase margin is 56.0 deg, at ff, 2.7 V, 125 C.
66. **The CI run of 211a371 on the new buffer lost five runs to the solver.** Three model samples at tt stopped
    their track transient with 'timestep too small' at avdd at control edges under all four settings, a trim
    sample at slow and the Miller fault's buf_step at slow ended gmin and source stepping on NaN at every node,
    and the adc bench's longer run at tt passed its 45-minute time-out. Fix: the track transient tries vntol
    1e-6 and chgtol 1e-16 second, which ran all three samples to the end; the start's last setting is the
    transient operating point alone, which solved the trim sample; buf_step starts from the buffer's tt levels
    and the load's track levels, after which the faulted run reads 42.8 % at slow; and the adc bench has 60
    minutes, since its run at tt takes about 37 minutes of a core (38.5 minutes beside four other simulations).
67. **buf_ac read rrbuf's phase margin high, and the margin missed 55 deg near the top of the range at ff, 2.7 V,
    125 C** (extracted). buf_ac read T = -v(out)/v(inn) under a series voltage alone, which is the loop gain only
    while the impedance into inn is large against the output's, and it drove inp from an ideal source where the
    macro drives the buffer through inmux from the pin's source. Both read high, and the crossing row read 56.0 deg
    and passed. Fix of the bench: buf_ac drives the buffer through inmux from 1 kOhm and takes the loop gain at the
    same break by double injection, a series voltage in one AC analysis and a current into out in a second. On the
    core of 3c3f696 it read 52.6 deg at CM 2.39 V at ff, 2.7 V, 125 C, where the voltage injection alone read
    1.5 deg more at 2.4 V, and 55.2 deg at CM 3.3 V at the fast corner. The margin falls as the output nears avdd,
    and most steeply where the P pair turns off and the UGF rises 13 % above its mid-range value. A first fix,
    nulling resistors of 4.5 kOhm and Miller capacitors of 1.18 pF, put the LHP zero near 1.5 times the UGF and met
    the margin at every corner and crossing, but where the cold rppd puts the zero lower still it raised the UGF
    at CM 0.59 V at slow 20.7 % above mid-range (CI run of af12f4c, stopped after its buf_ac runs). Fix: 3.5 kOhm
    and 1.27 pF, with the zero near twice the UGF. In the CI run of 763b676 the least phase margin is 61.1 deg at
    ff, 2.7 V, 125 C and the largest UGF spread 15.4 % at ss, 3.6 V, -40 C, with the UGF at mid-range 20.3 /
    21.8 / 17.1 MHz at tt / slow / fast.

Figures in this file are from the schematic unless marked extracted; each names its bench, or the trim or adc bench where none is named.
