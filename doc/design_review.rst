.. ===========================================================================
.. design_review.rst            review findings and the runs that cover them
.. ===========================================================================

=========================
TELOQ design review table
=========================

The plan was reviewed five times by reviewers who had only the
specification and the plan: before design work, after the first cut was
measured at every corner, after the revision that added the post-amplifier
zero, after the signed-off macro was tried on cases that its sign-off did not
run, and before the test output and the band limit went in. Section 6 holds
the findings from runs of the held-trim macro at the crossings of the
ranges. Each table
gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it with its result.

Results name their bench. Unless a row says otherwise they come from the
whole sign-off run of .ci/run in a clean clone, with fe_core extracted
(capacitance only) and every other block as its schematic, the run that the
datasheet quotes.

1. Review of the plan
=====================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Sixteen equalizer codes cannot cover plus or minus 30% of tau_in once
       C1 (MIM) moves 12% against R1 and Rr.
     - blocker
     - eq[4:0], R1 of 23.1 kohm plus 0 to 31 steps of 2.15 kohm (widened
       for R19), lvt bypass switches.
     - trim_range rows at every corner, extracted core: shortest zero 40 to
       54% (at most 70), longest 137 to 182% (at least 130), largest step 3.9
       to 4.8% (at most 5). Met.
   * - R2
     - M1 in weak inversion compresses at 1 uA and closes the overload eye
       at ss_cold.
     - blocker
     - Rr 40 kohm, M1 at gm/Id near 12.5 (W 48 um, L 0.35 um, about 450 uA),
       replica at half scale.
     - fe_overload bench, fe_core alone at ss_cold before the postamp was
       sized: gate drop 43.4 mV against 0.75 Id/gm of 58.1 mV, eye at eq_out
       84%; with the final fe_core (C1 0.94 pF) the same bench gives 43.4 mV
       and 91%. eye_overload at every corner: 86.5 to 97.6%. Met.
   * - R3
     - nfet_01v8 flicker noise and a gamma of 1.3 to 1.8 break the noise
       budget.
     - blocker
     - M1, its replica and the vb_in copy are nfet_01v8_lvt.
     - m1_noise deck of M1 alone at its bias, run before fe_core was sized:
       gamma 1.68 to 1.89, flicker corner 0.18 to 0.22 MHz, 2.1 to 2.9
       nV/rtHz at 25 MHz over the four corners.
   * - R4
     - The equalizer is driven from the preamp's output resistance, so R2's
       noise and the low Zt break the noise row.
     - blocker
     - Network designed with Rout and the postamp load (R2 3.4 kohm, Zt near
       30 kohm at eq_out); each device's share printed.
     - noise bench, shares in its log at tt: Rr 57%, M1 17%, R2 10%. With
       the postamp saturated (R10) the noise row is 3.87 to 5.32 nA over the
       corners, met.
   * - R5
     - Wake-up at ss_cold misses 2 us: vb_in and the gates slew from a small
       leg, and the settle mode is slow.
     - major
     - Fast-charge leg at the same density; settle and the latch counted from
       bias_ok.
     - wake row at every corner, with light on through power-down: 1.35 to
       1.55 us (wake bench). Met.
   * - R6
     - A supply ramp with pd low leaves the sequencer in any state.
     - major
     - Reset is pd or not bias_ok, through a two-stage synchroniser.
     - logic_reset row (Icarus, pd low from time zero, bias_ok late): 0
       unknown outputs. Wake run after a 2 us supply ramp with pd low at tt:
       correct bits from 0.95 us after the ramp ends (wake bench).
   * - R7
     - Plain flatness picks an overboosted code.
     - major
     - Common roll-off from 15 to 25 MHz divided out, flatness judged from
       100 kHz to 5 MHz.
     - tests/test_equalizer.py: the matched code is returned against zero
       errors of 1 and 5 codes either way; passes.
   * - R8
     - A single-gm model cannot agree within 5 points.
     - major
     - Model preamp as its large-signal transfer.
     - The model's preamp is a fifth-order polynomial fitted to a DC sweep
       of the photocurrent to 1.6 uA (64 mV of gate drop) at the corner, with
       Cgd from the gate to the preamp output as its Miller term. model
       bench at tt: eye at 0.2 uA 95.58% on the model against 95.21% on the
       transistors, 0.37 points (at most 5). Met.
   * - R9
     - The slicing DAC cannot reach its range.
     - minor
     - slice[7:0] with zero at 48, weak-inversion unit from vbn through a
       resistor.
     - slice_dac bench at every corner after R13: LSB 7.96 to 10.5 nA,
       range -0.39 to -0.51 uA up to +1.64 to +2.18 uA, monotonic.
       tests/test_slice_search.py: a search ending on code 0 or 255 fails;
       passes.
   * - C1
     - The fast-charge leg turns off as the reference filter turns slow, and
       a mismatch step on vb_in reaches ref late.
     - major
     - fast falls 20 cycles before settle; the leg is a diode at the same
       density behind a switch.
     - startup bench: step 0.10 to 0.13 mV over the corners, 0.17 mV mean
       and 0.11 mV sigma over ten samples (bias block run). wake_mismatch
       row, five seeds: 1.33 to 1.37 us, every seed trimmed. Met.
   * - C2
     - One static slicing code is not shown to serve both 0.2 and 1 uA.
     - major
     - One trim a part; the threshold sits midway between the lowest one at
       0.2 uA and the highest zero at 1 uA.
     - function rows with one set of codes for both amplitudes: 0 bits at
       every corner and in ten mismatch samples (function bench, R12). Met.
   * - C3
     - The replica cannot settle the reference in 60 ns, and the count
       starts before bias_ok.
     - major
     - Counts from bias_ok; the replica equalizer at the main one's
       impedance (about 3.2 kohm behind 20 pF, near 70 ns at tt by hand);
       the slicing DAC's gate line made fast enough to settle by 0.9 us.
     - The 60 ns budget was replaced by R18. ref_settle row at every corner
       (wake bench).

2. Review of the first cut at every corner
==========================================

The first cut was reviewed by reading its netlists and by probe runs of the
macro at tt, ss_hot and ff_hot, and the revised plan by one more reviewer
(R17 to R22). The cases below marked D were found while closing the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R10
     - The postamp's first stage leaves saturation at ss_hot and ff_hot, and
       the latch-input transimpedance falls from 935 to 156 kohm.
     - blocker
     - hvt input pair, first-stage loads for mid_n near 0.6 V, second stage
       an lvt pair degenerated by 2.3 kohm a side; the bench takes vbp from
       the bias block.
     - postamp_saturation row: least margin 149 mV at ff_hot; postamp_gain
       14.3 to 15.1 at every corner; postamp_linearity 3.3 to 7.3%. Met.
   * - R11
     - The slicing code is placed with DC light, whose gain is not the pulse
       gain.
     - blocker
     - The code is found from dark operating points in latch-input volts.
     - tests/test_slice_search.py, DC gain 15% under the pulse gain: the
       code whose level sits at the midpoint is returned, two codes from the
       DC-light code; passes. Residual offset -2.3 to 0.9 nA over the
       corners and -4.8 to 4.1 nA over ten seeds (function bench).
   * - R12
     - No window between the lowest one at 0.2 uA and the highest zero at 1
       uA at the ss corners.
     - major
     - R10, and the postamp zero of D3.
     - trim_window row at every corner, 67.6 to 88.4%, and window_mismatch
       over ten seeds, 69.0 to 81.3% (trim and function benches). Met.
   * - R13
     - Slicing DAC units mismatch by 20%, and two seeds stop in the trim.
     - major
     - 255 moderate-inversion units of 0.42 by 8 um and a divide-by-eight
       mirror; the search reads every code near its crossing.
     - dac_carry rows over ten seeds: DNL sigma 0.12 to 0.33 LSB at the
       carries into 56, 64, 80, 96 and 112; dac_window_steps at most 0.51
       LSB. function_mismatch: ten seeds trimmed with no bit error. Met.
   * - R14
     - The vb_in regulator and the DAC's loop have no stability figure.
     - major
     - Tian's probe at the gate of each loop's follower, with the loop's own
       loads (stability bench).
     - loop_stability row: vb_in regulator 69.4 to 70.0 degrees, DAC loop
       62.7 to 68.7 degrees over the corners. Met.
   * - R15
     - ref still moves after ready.
     - minor
     - settle held 30 cycles after fast, a 1 um settle switch against its
       charge injection, and the bias filter switch at L=0.5 (D4).
     - ref_settle row (wake bench): 3.3 to 38.3 uV over the corners. In
       five mismatch samples at tt the same figure is 5 to 60 uV; the row is
       judged at the corners, as the plan gives it.
   * - R16
     - Block benches never run in CI.
     - minor
     - Project rows for the postamp, latch, DAC and bias start.
     - The rows themselves (postamp_*, kickback*, latch_*, dac_*,
       bias_ok_time).
   * - R17
     - The latch offset is outside the threshold trim.
     - major
     - Short clocked dark runs find the code at which dout flips.
     - tests/test_slice_search.py with latch offsets of +8 and -12 mV: the
       code moves by -2 and +3; passes. function_mismatch, ten seeds, with
       dark offsets of -5.0 to 1.6 mV: no bit error, least margin 19 mV.
   * - R18
     - The settle mode cannot reach 60 ns.
     - major
     - settle falls 30 cycles (600 ns) after fast; the budget is ref within
       50 uV when settle falls.
     - ref_settle row (see R15).
   * - R19
     - The trim reach at ff_hot has 6 points of margin before extraction.
     - minor
     - R1's span widened (R1) and lvt switches (D1).
     - trim_high at ff_hot: 140.0% on the schematic, 137.4% with the
       extracted core, so the extracted margin is 7.4 points against the 10
       aimed for. core_trim_coverage 39.7 to 53.9%. Met.
   * - R20
     - A mirrored reference breaks the DAC's LSB window.
     - minor
     - The DAC's reference stays vbn across res_high_po.
     - dac_lsb row: 7.96 to 10.5 nA over the corners, 7.5 nA at the
       ff_hot_rc_high crossing. Met.
   * - R21
     - The plan's wake-up counts were stale.
     - minor
     - Counts from bias_ok: fast falls at 30, settle at 60, ready at 62.
     - bias_ok_time row: 51 to 91 ns (startup bench). Met.
   * - R22
     - Bench time eats the 30-minute aim.
     - minor
     - The noise bench trims the equalizer only, the confirming transient
       starts awake, the supply-ramp wake run is not repeated in samples.
     - A whole .ci/run took 12.4 minutes on eight cores (design notes).
   * - K1
     - The StrongARM's kickback reaches 500 mV at the latch input.
     - major
     - Latch pair 20 um wide (was 28).
     - kickback row: 14.7 to 16.5 mV differential at the 0.2 uA pattern,
       and kickback_residual 0.97 to 1.91 mV at the next edge (postamp
       bench).
       The common-mode part, 335 to 545 mV, is not reduced.
   * - D1
     - The equalizer carry from code 15 to 16 steps back by 2.6% at ss_cold,
       because the regular bypass switches lose their overdrive.
     - major
     - lvt switches, the two largest segments' switches sized by hand.
     - trim_range bench: every step rises at the four corners.
   * - D2
     - The confirming transient reads the latch-input levels beside the
       latch's own kickback.
     - major
     - The clock is held low in the confirming transient.
     - trim bench, ss_hot: the 0.2 uA pulse no longer jumps from 78 to 99 mV
       over 2 ns of candidate delay.
   * - D3
     - With every postamp device saturated the window is still 7% at ss_hot:
       the channel is 17.8 MHz wide and a 1 uA pulse leaves 13 to 16% one
       bit later.
     - blocker
     - A 1.4 pF MIM across the postamp's degeneration puts a zero on the
       equalizer pole (reviewed in section 3).
     - trim bench: window 70% at tt and ss_hot, eyes 95.5 and 93.5% at
       ss_hot (extracted core). Met.
   * - D4
     - Leakage of the bias filter's power-down switch at ff_hot walks vb_in
       and ref by 90 uV a microsecond after the wake-up.
     - minor
     - That PMOS at L=0.5.
     - wake bench at ff_hot with vb_in saved: ref stays within its ripple.

3. Review of the revision with the postamp zero
===============================================

The revised plan (postamp zero, widened equalizer span with lvt switches,
confirming transient held awake with the clock low) was read by one reviewer
who had only the specification and the plan, and who worked with small
numerical models of the channel and an Icarus probe of the counter. It found
no blocker. It confirmed the zero's placement (24 MHz, its pole near 72 MHz),
a window near 80% at ss_hot in its own channel model, the equalizer pole
tracking over the codes, the 1 uA linearity with the zero, and the noise
budget (4.68 nA at tt and 5.27 at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - V1
     - The plan gave R1 as 0.47 to 1.57 of 49 kohm, but 23.1 kohm plus 31
       steps of 2.15 kohm is 1.83 of it; built by the formula a linear model
       gives 5.2% steps.
     - major
     - The plan's ratio was a slip of arithmetic; the design is the formula.
       The measured steps are under 5% because the zero is not proportional
       to R1 alone.
     - trim_step row, extracted core: 3.94 to 4.79%. Met, with little margin
       at ss_hot.
   * - V2
     - At the end of a run of ones at 1 uA, pre_out rises 0.49 V at ss_cold
       and the lvt bypass switches near pre_out lose their drive, so R1
       moves with the signal.
     - major
     - No change: every transient at 1 uA includes the switches, and the
       effect is in the 1 uA levels that set the window.
     - eye_overload and trim_window rows at every corner (trim bench).
   * - V3
     - With the clock held low the counter cannot leave reset, so a
       confirming transient that starts awake has undefined switch drive.
     - major
     - The trim's operating points and the confirming transient take the
       sequencer held in its final state (fast and settle low, latch
       enabled), which a tester reaches by running the clock until ready
       and then stopping it; the saturated counter keeps its outputs.
     - wake_logic_held.spice; trim bench.
   * - V4
     - The Verilog-A model of the channel has no postamp zero, which costs
       10 to 13 points of eye against the 5-point agreement row.
     - major
     - The model must carry the zero and its pole, extracted from the
       postamp's AC at each corner.
     - The model's post-amplifier has a zero at 24.2 MHz, poles at 45.2,
       141 and 423 MHz and a right half-plane zero at 1.09 GHz, fitted
       within 0.1% to its AC in the macro at tt. model_agreement 0.37
       points. Met.
   * - V5
     - Count 30 to 50 is 2.5 settle time constants, not five.
     - major
     - settle now falls at count 60; the budget is ref within 50 uV, as
       measured.
     - ref_settle row (wake bench).
   * - V6
     - The PRBS7 gate drop reaches 0.92 to 0.94 of I Rr, 41 mV at ss_cold.
     - minor
     - No change: under the 60 mV limit.
     - eye_overload row.
   * - V7
     - The DAC's sourcing range has almost no margin at the lowest LSB.
     - minor
     - No change: the measured LSB stays above 7.5 nA.
     - dac_range_source row: 0.386 uA at ss_hot, 0.361 uA at the
       ff_hot_rc_high crossing (at least 0.35).
   * - V8
     - The output impedance of vb_in, shared by the main and replica inputs,
       has no budget.
     - minor
     - No row of its own: the effect of vb_in's impedance is in the window
       and ref_settle figures, which are met.
     - trim_window and ref_settle rows.

4. Review of the signed-off macro on cases outside its sign-off
===============================================================

The signed-off macro was tried as a customer's test engineer would try it:
one trim per process at 1.8 V and 27 C held over the range, a sweep of the
sampling delay, ripple on vdd and a reading of the netlists and the core's
layout. The revised plan was then read by one more reviewer (R29 to R33).
R23, R27, R29 and R32 concern the supply and the core's layout and are open
for the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - R23
     - 10 mV pp of ripple on vdd reaches the latch input amplified and closes
       the 0.2 uA eye.
     - blocker
     - Open: a quiet rail for everything that references pre_out and rep_pre
       to vdd.
     - Open, listed in signoff/pending (supply_rejection, function_ripple).
   * - R24
     - The production trim reads the latch input, which has no pin.
     - blocker
     - Test output block (test_out) buffers the latch input onto test_p and
       test_n in test mode; the trim reads only pins.
     - tests/test_trim_pins.py: every control block of the trim names only
       pins, and an inner node or a garbled test-output file fails; passes.
       Every after-trim row runs on codes from this trim. function, eye and
       window rows: 0 bits, eyes of 91.6 to 97.3% at 0.2 uA and 82.4 to 97.0%
       at 1 uA. Met.
   * - R25
     - One trim is never held over temperature and supply.
     - major
     - Each bench trims at 1.8 V and 27 C and holds the codes at its corner.
       The threshold's drift came mostly from the replica carrying the main
       equalizer's current at half bias; the replica is now a half-scale
       copy (design notes 7.2).
     - noise_margin row at every corner (function bench): 7.98 (tt), 7.75
       (ss_cold), 8.38 (ss_hot), 7.13 (ff_hot), at least 7. Met.
   * - R26
     - The sampling delay sits at the late edge of the eye.
     - major
     - The trim no longer picks a delay; the datasheet gives one clock phase,
       19.4 ns after the light's bit edge.
     - sampling_window row (function bench): 2.8, 2.6, 3.3 and 2.4 ns, at least
       2. Met.
   * - R27
     - RG and RGR are not drawn from one unit; the banks have no end
       dummies.
     - minor
     - Open for the core's redraw. RGR is now RG's length at half its width,
       and the replica's segments are half as wide as the main ones.
     - fe_core.toml: DRC clean, LVS match, core_trim_coverage 40.6 to 53.5%.
       The redraw with one unit is open..
   * - R28
     - Comments and banners read like a netlist dump in places.
     - minor
     - Deck banners start on the title line, the notes of the touched
       schematics give sizing reasons only, the trim's opening summary is
       gone, and the design notes are in order.
     - Read, in the files that this revision touches.
   * - R29
     - A filtered load reference cannot quiet pre_out.
     - blocker
     - Open, with R23.
     - Open.
   * - R30
     - Seven sigma does not follow from the measured noise.
     - major
     - noise_margin: .noise at the latch input from 10 kHz to 500 MHz and an
       estimate of the latch's own noise, both printed as estimates;
       half-scale replica and a 100 fF band limit at each latch input.
     - noise_margin at every corner; make crossings at ff, 1.7 V, -20 C and
       ss, 1.9 V, -20 C: 6.43 and 6.46, below 7, recorded in design notes 7.7;
       no row judges them.
   * - R31
     - The sampling delay is not the macro's to choose.
     - major
     - One clock phase for every corner and bench.
     - sampling_window, as R26.
   * - R32
     - The ripple sweep stops below the clock.
     - major
     - Open, with R23.
     - Open.
   * - R33
     - No run-time budget for the new rows.
     - major
     - One function session per corner holds the 27 C trim, the clocked
       held-code transient, a held-code run with the clock low and one
       .noise.
     - A whole .ci/run in a clean clone took 17.5 minutes on eight cores
       (design notes 7.8).

5. Review of the test output and the band limit
===============================================

The test output, the band limit and the trim through the pins were read,
before they went in, by one reviewer who had only the specification and the
revised plan, working by hand calculation and a linear model of the channel
fitted to measured responses.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - T1
     - 200 to 300 fF at the latch input leave no fixed phase 2 ns inside the
       error-free range at every corner.
     - blocker
     - 100 fF, chosen from held-code runs at every corner (design notes
       7.4).
     - sampling_window row: 2.4 to 3.3 ns at the four corners. Met.
   * - T2
     - The band limit costs the window and the 1 uA post-cursor at slow RC.
     - major
     - The window at the ss corners set the value; 150 fF took ss_cold to
       48%.
     - trim_window and window_mismatch rows: trim_window 52.4% at ss_cold and
       65.4% at ss_hot, window_mismatch 50.7 to 70.5%, at least 40. Met.
   * - T3
     - Seven sigma is out of reach with held codes at ff, 1.7 V, -20 C
       unless the threshold's drift is removed first.
     - major
     - The drift was traced to the replica's equalizer current and removed
       (half-scale replica) before the band limit was sized.
     - make crossings, held-code function: noise margin 6.43 at ff, 1.7 V, -20
       C and 6.46 at ss, 1.9 V, -20 C, against 4.5 to 6.3 predicted; below 7
       and recorded.
   * - T4
     - Both new rows would read a clocked waveform that carries the latch's
       kickback.
     - major
     - The levels, the worst bit and the phase range come from a held-code
       run with the clock held low; bit errors come from the clocked run.
     - function bench: two transients and one .noise a corner.
   * - T5
     - An lvt output follower leaks in mission mode.
     - minor
     - Output follower at L=0.25 with its gate and pin pulled to vss.
     - test_out_off row: 0.03 to 6.3 nA in mission mode, at most 50. Met.
   * - T6
     - The trim reads the latch input about 0.8 ns late through the buffer.
     - minor
     - No change: the buffer's pole is at 179 to 248 MHz with 10 pF, and the
       threshold lands on the latch's trip point at tt.
     - function bench at tt, trim condition: the trip point is 0.5 mV below the
       window's midpoint at tt.


6. Review of the held-trim macro at the crossings
=================================================

The held-trim macro was run at the crossings of the specification's ranges
with its codes held, its clocked and clock-held-low waves were compared at
the clock edge, and the latch-input noise was integrated band by band. The
rows below are the findings that the margin work takes up. R35, R36, R38,
R41 and R42 belong to the crossings and the supply rejection and are not
listed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - R34
     - The locked corners paired fast devices only with fast passives. At
       ff, 1.9 V, 85 C with resistors and capacitors high the held-code
       window was 38.1%, noise_margin 4.73 and sampling_window 1.9 ns.
     - major
     - ff_hot_rc_high added to both locks. The cause, measured at the trim
       condition, was the equalizer pole (17.5 MHz there) left partly
       uncancelled by the post-amplifier's zero near 24 MHz (design notes
       8.1). The zero now lies at 11.7 MHz, below the pole at every corner
       (2.9 pF).
     - Every row of teloq.toml and fe_core.toml at five corners in the
       sign-off run. function bench at ff_hot_rc_high: window 78.5%,
       noise_margin 10.64, sampling_window 3.8 ns. Every row is met at five
       corners but the listed postamp_noise.
   * - R37
     - The noise margin was read from the run with the clock held low, and
       the previous decision's kick stands at the next edge.
     - major
     - The worst bit is also read on the clocked wave at the edge, and the
       row takes the lower. The kick's path is the latch input itself
       (ref, eq_out and vbp move by under 10 uV), through the StrongARM's
       reset and the outputs' time constant (design notes 8.3). The cut
       changes the latch's topology and is open (kick_cut in
       signoff/pending); the outputs stay at 100 fF, because 150 fF took
       kickback_residual to 5.38 mV.
     - noise_margin at five corners: the edge reading is within 1.9 mV of
       the aperture reading (design notes 8.4). kickback_residual 3.48 mV at
       ss_hot (postamp bench, schematic), at most 5. Cut open.
   * - R39
     - The band limit sat at 157 MHz, not at 30 to 40 MHz.
     - major
     - A pole added at the latch input lowered the noise less than the
       window (design notes 8.2, attempt 1). The post-amplifier's zero was
       moved below the equalizer pole, so its zero and two low poles act as
       one pole at 37 MHz at tt, with its other poles at 120 and 153 MHz.
       The latch-input noise rose from 2.80 to 3.14 mV at tt and the worst
       bit from 22.7 to 38.3 mV.
     - noise_margin 8.03 to 12.78 over five corners; noise row unchanged in
       kind (input-referred); latch-input noise to 35 and 500 MHz before and
       after in design notes 8.2.
   * - R40
     - Margins were taken against 0 V, not against the latch's trip point.
     - major
     - Every level, worst bit and phase range is taken against the dark
       latch input midway between the slicing codes either side of the
       trim's flip, at the corner. New row noise_margin_mismatch with the
       ten seeds of window_mismatch.
     - tests/test_margins.py; trip point -1.46 to 1.31 mV at five corners
       (design notes 8.4); noise_margin_mismatch 10.87 to 12.08 over the
       ten seeds, at least 7. Met.
