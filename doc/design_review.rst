.. ===========================================================================
.. design_review.rst            review findings and the runs that cover them
.. ===========================================================================

=========================
TELOQ design review table
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan found three more
cases. The table below gives each failing case, its severity, the fix, and the
test or run that covers it with its result. Figures are from the schematic.

The results are from the sign-off run of CI on the schematic. Where a row
names a block bench (m1_noise, fe_overload, slice_dac, startup), the figure
comes from a signoff sim run of that bench on the schematic, outside CI.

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
     - eq[4:0], R1 of 26.5 kohm plus 0 to 31 steps of 1.97 kohm, switches
       scaled with their segments.
     - trim_range rows at every corner: shortest zero 48 to 66% (at most 70),
       longest 136 to 182% (at least 130), largest step 3.0 to 4.4% (at most
       5). Met.
   * - R2
     - M1 in weak inversion compresses at 1 uA and closes the overload eye
       at ss_cold.
     - blocker
     - Rr 40 kohm, M1 at gm/Id near 12.5 (W 48 um, L 0.35 um, about 450 uA),
       replica at half scale.
     - fe_overload bench, fe_core alone at ss_cold before the postamp was
       sized: gate drop 43.4 mV against 0.75 Id/gm of 58.1 mV, eye at eq_out
       84%; with the final fe_core (C1 0.94 pF) the same bench gives 43.4 mV
       and 91%. eye_overload at every corner: 76 to 94%. Met.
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
     - noise bench, shares in its log: Rr 58%, M1 16%, R2 9% at tt; noise
       row 3.9 to 4.8 nA at tt, ss_cold and ss_hot, 7.0 nA at ff_hot, where
       the bias core adds 5 nA. Open at ff_hot, listed.
   * - R5
     - Wake-up at ss_cold misses 2 us: vb_in and the gates slew from a small
       leg, and the settle mode is slow.
     - major
     - Fast-charge leg at the same density; settle and the latch counted from
       bias_ok.
     - wake row at every corner, with light on through power-down: 1.27 us
       at tt and 1.23 us at ff_hot; at ss_cold and ss_hot the bits are not
       all right within the 3.4 us run, because of C2. Open, listed.
   * - R6
     - A supply ramp with pd low leaves the sequencer in any state.
     - major
     - Reset is pd or not bias_ok, through a two-stage synchroniser.
     - logic_reset row (Icarus, pd low from time zero, bias_ok late): 0
       unknown outputs. Wake run after a 2 us supply ramp with pd low at tt:
       correct bits from 0.71 us after the ramp ends.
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
     - Not built yet; model_agreement is listed as pending.
   * - R9
     - The slicing DAC cannot reach its range.
     - minor
     - slice[7:0] with zero at 48, weak-inversion unit from vbn through a
       resistor.
     - slice_dac bench at every corner: LSB 8.0 to 10.9 nA, range -0.37 to
       -0.50 uA up to +1.67 to +2.27 uA; not monotonic at ff_hot by 0.2 LSB.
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
       row, five seeds: 1.13 to 1.31 us for four; seed 2 stops in the trim on a
       carry step of the slicing DAC. Open, listed.
   * - C2
     - One static slicing code is not shown to serve both 0.2 and 1 uA.
     - major
     - One trim a part; the threshold sits midway between the lowest one at
       0.2 uA and the highest zero at 1 uA.
     - function rows with one set of codes for both amplitudes: 0 bits at
       tt and ff_hot; at ss_cold and ss_hot the tail at 1 uA reaches the
       ones at 0.2 uA, 33 and 65 bits. Open, listed.
   * - C3
     - The replica cannot settle the reference in 60 ns, and the count
       starts before bias_ok.
     - major
     - Counts from bias_ok; the replica equalizer at the main one's
       impedance (about 3.2 kohm behind 20 pF, near 70 ns at tt by hand);
       the slicing DAC's gate line made fast enough to settle by 0.9 us.
     - wake row at every corner (see R5). The 60 ns settle budget is not
       met by the hand figure; no bench measures it yet.
