Design review table
===================

Each finding of the plan's two reviews and of the review of the first landing has a line here, with its failing
case, its severity, the fix or the reason for none, and the test or run that covers it. Figures are from the
schematic unless a line says otherwise. CI means ``signoff run signoff/sar10.toml`` from ``.ci/run`` on a clean
clone of the commit named in the README's results; rows are those of ``signoff/sar10.toml``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Tracking delay that changes with level makes near-Nyquist distortion
     - -1 dBFS at 124.4 kHz with the buffer's tau changing by 10 % over the swing gives SNDR 54.3 dB
     - serious
     - Buffer UGF at least 15 MHz and flat over CM, sampling switches with tau at most 1.5 ns changing by at most
       0.4 ns. The model takes the tracking time constant at 25 levels from a ramp at the sine's steepest slope
       through the whole track load, and ``make sine`` converts the sine on transistors at its steepest points
     - rows sndr_model and sndr_model_59 (model, 10 samples, every corner); tb/blk_track.spice; ``make sine``
       (doc/sine.md)
   * - R2
     - The output range stopped short of the follower's sweep to VDD-0.1 V
     - buf_ac at CM VDD-0.2 and VDD-0.1 V, every corner
     - serious
     - Output 0.1 V to VDD-0.1 V with the second stage at least 20 dB at both ends
     - rows buf_ugf_spread and buf_phase_margin; buf_ac prints a2_low_db and a2_high_db
   * - R3
     - The trim numbers did not fit
     - 5 mV comparator sigma with a 1.2 mV step cannot cover 4 sigma in 15 steps
     - serious
     - Comparator offset sigma at most 2.5 mV and a step of 1.2 to 1.6 mV, the carry included
     - rows trim_coverage, trim_step and trim_offset_sigma (20 samples, every corner)
   * - R4
     - The pair-region offset step was budgeted below its own sigma
     - sndr_model's worst of 10 samples
     - serious
     - The summing stage is sized so that what calibration leaves at the ends stays small; see L2. The model takes
       each sample's follower transfer over 0.05 V to VDD-0.1 V
     - rows trim_end_offset_low and trim_end_offset_high; row sndr_model and project rows model_code_err_0v1 and
       model_code_err_2v4 (10 samples, every corner)
   * - R5
     - Controls other than the DAC bits had no level shifter
     - an nmos topsw with its gate at 1.2 V never closes
     - serious
     - Every AVDD-side control passes an lvlup in the block it drives; the DAC drivers share one for trk
     - adc converting and recalibrating at every corner; startup
   * - R6
     - The benches as first planned cost about 25 core-hours
     - sign-off in a 30-minute CI on 8 cores
     - serious
     - See L1
     - doc/bench-times.md
   * - R7
     - The benches' loads left out the buffer's far side
     - buf_ac, buf_step and trim with tgsw and cdac alone
     - minor
     - One track load, tb/trackload.spice, in buf_ac, buf_step and the trim bench's front end
     - buf_step prints vcm_overshoot_pct
   * - R8
     - Nothing tied reset release to the analog start-up
     - calibration sampling vmid before it settles
     - minor
     - rst_n held low for at least 10 us after the supplies; startup's settle time
     - row startup
   * - R9
     - Smaller slips: bridge levels, valid, the reset state
     - bridges at their default levels cannot read a 1.08 V high
     - minor
     - Bridges set from dvdd; valid on every conversion; reset state track, cal = 1, trim = 10000, ck low
     - adc bench; seq_tb (row seq_failures), which checks the reset state and valid on every conversion

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A short reset while running calibrates on a disturbed vmid
     - inmux overlapping its two paths on a cal edge, and vmid sampled soon after release
     - serious
     - inmux is break-before-make and the sequencer tracks vmid for 40 cycles after release
     - project row cal_repeat (adc.trim_shift_codes within one code)
   * - 2
     - The SNDR row omits vcm recovery, and the transistor check picks points with no kick
     - the model without the sampled error after an input change
     - serious
     - The model bench measures the sampled error after a step of 2.3 V each way through the whole track load, and
       the model adds it to every sample of the sine by the step from the sample before
     - row sndr_model; ``make sine`` converts successive samples at the sine's peaks (doc/sine.md)
   * - 3
     - trim_coverage ignores the mean offset
     - a mean offset near the trim range passes trim_coverage
     - minor
     - The offset without mismatch is held to 3 mV
     - project row trim_offset_nominal

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - CI far over its time
     - CI of f181907: 115 min on 8 cores
     - serious
     - The whole-converter run is split into adc and adc_recal, which run side by side and keep only the
       conversions that rows read. The eleven trk level shifters of the DAC drivers are one. The adc decks run
       gear with KLU and a trtol of 14, and the adc bench converts in two runs side by side (doc/solver-check.md).
       The trim bench searches two codes and reads the rest through the multiplexers, and buf_ac walks 15 CM
       points with one operating point each. The configurations run side by side, and the faults are aimed at
       the shortest bench that catches each
     - doc/bench-times.md
   * - L2
     - rrbuf's offset step between pair regions is 2.5 times the plan
     - trim, 20 samples: pair sigma 1.5 to 1.9 mV against 0.7 mV
     - serious
     - The summing sources are 144/2 um, which lowered the offsets by 8 %. What calibration at mid-scale leaves at
       0.1 V and at 2.4 V is measured for every sample, and its sigma is inside 1.2 mV at every corner; the pairs'
       own mismatch sets it now
     - project rows trim_end_offset_low and trim_end_offset_high (20 samples, every corner); ``make adc-mismatch``
   * - L3
     - rrbuf cascodes in triode at fast
     - ff, 125 C, 3.6 V: XMN8 Vds below Vdsat, DC loop gain 69 dB at 0.1 V
     - serious
     - vbn2 comes from a 3/2 um diode, which puts g1/g2 at 0.25 V at fast, and the summing sources are 144/2 um for
       output resistance
     - project row buf_dc_gain (least DC loop gain over CM 0.1..2.4 V, every corner)
   * - L4
     - startup cannot fail on a dead state
     - a block stuck at zero current reads as settled
     - serious
     - Absolute bands on the final vmid, vcm - vmid, buffer output - vmid, the three bias currents and the AVDD
       current; the settle time counts the bias currents themselves
     - project rows startup_vmid, startup_vcm, startup_buffer, startup_bias_buffer, startup_bias_follower,
       startup_bias_comparator, startup_current; planted fault bias_vcm_mirror_gate
   * - L5
     - The zener regulator's loop is never shown stable; class-AB quiescent current not controlled
     - fast, CM 0.6 V: sense device out of saturation; MPO 76 to 211 uA over CM
     - minor
     - tb/zener_step.spice steps ibias by 10 % with both pairs conducting and watches the zener voltage; the shunt
       is twice as wide, for the sense device's headroom. The output quiescent current is printed at each CM and
       still rises over CM
     - project row zener_overshoot; buf_ac's iq_ua at each CM; pending row rrbuf_quiescent
   * - L6
     - The trim search leaves a one-sided residual
     - a 5 mV offset with 1.4 mV steps ends 0.8 mV below
     - minor
     - While cal is high the trimdac takes va one tap higher, so every threshold sits half a step below its
       conversion value and the search rounds. The adc bench converts the centre of code 512 beside 1.25 V
     - the trim bench's cal_residual_mv for every sample; the adc bench's fourth conversion
   * - L7
     - 27 of 32 trim thresholds are interpolated from string taps
     - a decode slip at an unsearched code is invisible
     - minor
     - The trim bench reads va and vb through the multiplexers for all 32 codes in both cal states and fails on a
       decode slip; step and offset are divided by the measured attenuation from the input to the top plate.
       ``make trim-full`` searches all 32 codes; tb/blk_trimdac.spice shows a code change settled 120 ns later
     - rows trim_coverage and trim_step; ``make trim-full`` at each corner (doc/bench-times.md)
   * - L8
     - Measurement tests let mutations through
     - cal_cycles = min, trim_shift_codes sign swapped, err_max dropping negative errors, step_mv from the smallest
       step, the trim offset's sign swapped; in-deck worst picks untested
     - serious
     - A test catches each of the five mutations. The worst picks of buf_ac, buf_step, zener_step and startup are
       made by short scripts (bench/bufac.py, bufstep.py, zenerstep.py, startup_settle.py) with tests on known cases
       in both orders
     - tests/test_adcmeas.py, test_trim.py, test_bufac.py, test_bufstep.py, test_zenerstep.py, test_startup_settle.py
   * - L9
     - The only planted fault is a listed miss
     - rrbuf_miller_to_avss at slow: buf_ac's operating point stops at CM 0.8 V
     - minor
     - buf_ac solves each of its 15 points from its own operating point, and the bench fails when a point repeats
       the last one's AC data; under the fault every point solves at every corner. The fault is now aimed at
       buf_step, the shorter bench, whose overshoot it raises to 36.5 to 47.7 %
     - the fault rrbuf_miller_to_avss in CI (row buf_step_overshoot)
   * - L10
     - A fresh machine's test command fails; records not current
     - ``make test`` without pytest
     - minor
     - ``make unit`` installs pytest where it is missing; every figure names its run; the area stands in
       signoff/pending until the datasheet gives it
     - .ci/run on a clean clone with an empty HOME
   * - L11
     - The review table is not where the specification asks
     - docs/review.md
     - minor
     - This file; the other documents moved to doc/
     - this file
   * - L12
     - Files do not follow the team's style
     - summaries at the top of files, ruled lines, clipped names
     - minor
     - Files are brought to the style as they are touched
     - every file changed with this table; the block benches under tb/ that were not changed keep their opening comments
   * - L13
     - The trimdac's settling claim is twice the time it gets
     - trim changes on the rising edge and ck rises on the falling one: 125 ns
     - minor
     - The claim gives the settling measured 120 ns after a code change: 0.047 mV at slow for a search step
     - tb/blk_trimdac.spice, run by ``make trim-full``
   * - L14
     - The sequencer's outputs are unknown until the first clock edge
     - rst_n low from time 0 with no edge: every output X at 5 ns in Icarus
     - minor
     - Each output takes its reset value from rst_n through one gate, so reset reaches the outputs without a clock
       edge. The reset test holds rst_n low from time zero and checks every output from 2 ns on
     - row seq_unknown (tb/seq_reset_tb.sv)
   * - L15
     - The buffer output and the floating bus leave the rails
     - bufout at 3.4 V and -0.3 V for about 10 ns at the start of track
     - minor
     - The adc bench prints the largest excursion of the buffer output and of the bus beyond each rail. Every code is
       right at every corner, so no harm shows in simulation. ngspice does not model the substrate and well
       currents of the forward-biased junctions. In the drawn core the output nmos has a P+ substrate ring of its
       own and the output pmos stands inside an N+ well-tie ring, which collect what the junctions inject. The
       bus switches and drivers are not drawn yet
     - adc's bufout_over_mv, bufout_under_mv, bus_over_mv, bus_under_mv at every corner
   * - L16
     - The main job ends in an error after an hour
     - ``make adc`` exited 2 after 56 min because model_agree has no value yet
     - minor
     - ``make adc`` runs the adc part alone, with the model's block simulations beside it, and prints every
       figure with model_diff_lsb
     - README, Commands

Review of the completed specification
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - The class-AB loop does not control rrbuf's output quiescent current
     - DC sweep of rrbuf at tt: 114 uA at CM 0.1 V, 153 at 1.6 V, 216 at 3.1 V against 80 designed
     - serious
     - Not fixed yet: the floating pair's current, the fold's headroom and the control devices' lengths are the
       next work on the buffer
     - pending row rrbuf_quiescent; buf_ac prints the current over CM at every corner
   * - N2
     - CI cannot land on a 2-core machine
     - CI of 7daec0d: 57.5 min and 363 core-minutes on 8 cores, about 170 min on 2
     - serious
     - The track load's decks start from the track state's nodesets and a small operating point, not from a
       transient operating point. The comparator deck finds code 11111 in three decisions and sweeps its states
       in Gray code. The short-reset recalibration follows the adc bench's conversions in place of a bench of its
       own. Each change's figures are recorded against the ones before (doc/solver-check.md, doc/attempts/)
     - doc/bench-times.md; pending row ci_time where a figure is still missed
   * - N3
     - The reference is ideal and the macro states no requirement on it
     - the benches feed vref through 1 Ohm from an ideal source
     - moderate
     - Not fixed yet: the next work states the source model and runs the benches through it
     - pending row reference_source
   * - N4
     - The model leaves out the offset of a moving input where the pairs hand over
     - model/sar10.py does not read offset_v, which the model bench measures
     - moderate
     - Not fixed yet: the model bench keeps measuring offset_v for the next work
     - pending row model_moving_offset
   * - N5
     - The extraction carries no well capacitance
     - the P pair's 930 um2 well gets 1.3 fF; the kit's well diodes on a copy of the extracted buf_ac deck at fast
       took the phase margin from 61.37 to 60.62 deg
     - moderate
     - Not fixed yet: the row and its own check are the next work
     - pending row rrbuf_well_capacitance
   * - N6
     - The trim coverage figure's worst pick and scale are untested
     - offset / max(up, down) or offset / (2 min(up, down)) passed every test
     - serious
     - Tests with unequal excursions in both orders and exact values
     - tests/test_trim.py, each mutation applied by hand and failing
   * - N7
     - Other mutations of the model's measurements pass
     - the front end's offset sign swapped, kT/C doubled, the sine's previous sample taken as the next, adc.py's
       sine path never updating its previous input
     - moderate
     - A known answer for each, with a nonzero offset and samples in both orders
     - tests/test_modelsim.py, tests/test_model.py, tests/test_adcmeas.py, each mutation applied by hand and
       failing
   * - N8
     - The main job and the other make targets fail on a fresh clone
     - ``make adc`` ended in SIGNOFF ERROR before simulating, since build/rrbuf.gds was not built
     - moderate
     - Every target that simulates depends on ``layout``
     - ``make adc`` from a fresh clone, recorded in the README
   * - N9
     - Claims the files do not back
     - the datasheet's "every figure comes from signoff run", test_seqtb.py repeating signoff's faults check, the
       LU.b row without its command, four of five faults listed
     - minor
     - The datasheet names the run of each figure and lists every planted fault, seq_flow prints the sequencer's
       die area, the test that applied the planted fault is gone, and the LU.b row names its runs and output
     - doc/datasheet.md; signoff/pending
   * - N10
     - The benches are decks written inside Python
     - adc.py, trim.py and modelsim.py built their decks in strings, two runners with different checks, eight
       error classes, the sequencer's timing in five places
     - minor
     - Plain decks under tb/ with a small run include written by the bench; one runner and one error class in
       bench/spice.py; the sequencer's timing in rtl/sar_timing.sv, read by bench/timing.py and the testbenches;
       one track load with every bit a port; the trk buffer in analog/trkbuf.spice; tb/supplies.spice; the
       benches, the model and the rule check run as packages
     - tests/test_spice.py, tests/test_timing.py
   * - N11
     - The converter's mismatch run was never recorded, and its model comparison sits at its limit
     - model_agree 1 against 1 in two of three samples at slow, at inputs 0.04 LSB from a code edge
     - minor
     - ``make adc-mismatch`` is run and recorded with the model's code beside each transistor code, and
       ``make adc-centres`` compares them at bin centres near each end
     - doc/adc-mismatch.md
   * - N12
     - Below zero the fast corner reads code 1, and the bottom of the range is not characterised
     - vin = -0.2 V at fast gave code 1; the calibration moved one step with the pin at -0.2 V
     - moderate
     - Not fixed yet: the out-of-range conversions and the transfer's ends are the next work
     - pending row out_of_range_inputs
   * - N13
     - The buffer's UGF left the 20 % band at hand-overs and near the top rail
     - 20.5 % at tt, 23.1 % at slow, -55.7 % at ss, 3.6 V, -40 C
     - serious
     - Zener series resistance, temperature-rising reference, wider replica mirrors
     - rrbuf's crossing rows
   * - N14
     - Buffer phase margin read high, missed 55 deg at ff, 2.7 V, 125 C
     - 52.7 deg by double injection through inmux, 56.0 before
     - serious
     - Double injection through inmux, 4.5 kOhm nulling resistors, 1.18 pF Miller capacitors
     - rrbuf's crossing rows
