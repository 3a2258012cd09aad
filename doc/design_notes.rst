.. ===========================================================================
.. design_notes.rst             design failures met, with cause and fix
.. ===========================================================================

=====================
TELOQ design notes
=====================

Each failure met while the first cut was designed is kept here with its cause
and its fix. Figures are from schematic simulations, named by the bench that
showed them.

1. Front end
============

1.1 Input device starved at 85 C
--------------------------------

The bench photodiode was a junction diode with IS of 1 nA. Its saturation
current grew with temperature, so at ss_hot and ff_hot the dark current was
several hundred nanoamperes, the gate of M1 sat tens of millivolts below
vb_in and M1 ran at half its current (fe_core scratch bench, op at ff_hot).
The specification states 1 nA of dark current, so the bench model now has
EG and XTI set to zero and keeps 1 nA at every temperature.

1.2 Input time constant shorter than planned
--------------------------------------------

The plan budgeted 1.5 pF at the input, but the photodiode, M1 and its Miller
capacitance come to about 1.3 pF, and tau_in is 51 ns at tt (trim_range
bench). With C1 at 1.1 pF every code overboosted and the range ran from 72%
to 177%. C1 is now 0.94 pF, which centres the range on tau_in.

1.3 Trim range short at the corners
-----------------------------------

The switch resistance adds to R1 at code 0, so the 32 codes spanned only 2.5
to 1 instead of 2.8 to 1, and the shortest zero at ss_hot was 72% (limit 70%)
while the longest at ff_hot was 131% (limit 130%). The fixed part of R1 was
cut from 29.7 to 26.5 kohm and the LSB raised from 1.74 to 1.97 kohm; the
largest step stays near 4% at ss_cold.

1.4 Trim switches with no overdrive in power-down state
-------------------------------------------------------

The first trim_range run gave codes 0 to 15 zeros up to 330% of tau_in.
Its operating point was taken with pd high, because the bench's pd waveform
starts high, so M1 was off, pre_out sat near vdd and the MSB switch had no
overdrive. Operating points, AC and noise now hold pd low.

1.5 Load noise from the bias line
---------------------------------

The PMOS load of the preamplifier copied the noise of the bias diode on vbp
into pre_out, 1.2 nA of the effective input noise at tt (fe_core noise
scratch bench). A 50 kohm and 1.7 pF low-pass on the load gates inside
fe_core removes it above 1.6 MHz and adds 100 ns to the wake-up of the loads.

1.6 Power-down current through the equalizers
----------------------------------------------

The first supply run drew 49 uA in power-down at 85 C. With M1 off, each
gain resistor pulled its preamplifier output to vdd, and the equalizer's
60 kohm to vss carried about 28 uA in each channel. A PMOS switch on pd now
opens the top of each gain resistor (40 ohm against 3.2 kohm), and the
power-down current is 0.19 uA at tt and 85 C (supply bench). The first
switches, L=0.15 um, leaked 2.02 uA at ff_hot and 85 C in the sign-off run;
at L=0.35 um (60 um wide) the figure is 0.10 uA (supply bench at ff_hot).

1.7 Slicing DAC slow to settle after wake-up
--------------------------------------------

Every eye at 0.2 uA closed to 30 to 46% because rep_in still moved a
microsecond after settle fell (wake probe at tt): the DAC's weak-inversion
gate line, about 5 pF of L=4 units fed by half a microampere, settled with a
time constant near 0.5 us. The units are now L=1, which settles the line by
0.9 us and left 0.2 mV on ref when settle falls.

1.8 Slicing DAC too slow to simulate
------------------------------------

The DAC was drawn as 321 single-finger units, which tripled the time of
every macro transient (46 s against 14 s for 1 us at tt). Each bit is now
one device of 2^k fingers of the unit. The DNL grew from 0.001 to 1.5 LSB at
ss_cold, and at ff_hot one carry steps back by 0.2 LSB (slice_dac bench), so
the plan's monotonic budget is missed there. The trim's slicing search uses
two-code steps and judges the fall of the transfer over them.

1.9 One threshold for 0.2 and 1 uA
----------------------------------

With the threshold at half of 0.2 uA, the function bench at tt missed 3 bits
at 1 uA: a single zero after two ones sat only 4 mV under the threshold at
the latch input, because the chain's tail after a long run at 1 uA is about
10% of the amplitude. The trim now places the threshold midway between the
lowest one at 0.2 uA and the highest zero at 1 uA, both read over the latch's
aperture in the confirming transient, and the function bench at tt receives
both amplitudes with one set of codes. At ss_hot the two levels overlap by
15 mV, which is listed as unmet.

1.10 Latch aperture at 1 uA
---------------------------

The first sampling delay was the widest eye at 0.2 uA alone. At 1 uA the
latch input was on the right side at the clock edge but crossed over within
the next nanosecond, and the latch decided wrongly (16 bits at tt). The delay
is now chosen so that both eyes stay open from the edge to 1 ns after it.

2. Benches and trim
===================

2.1 Co-simulation inside operating points
-----------------------------------------

Icarus runs once in an ngspice session, and in operating points the
co-simulated sequencer gave no valid outputs, which stopped the operating
point at ss_cold. Operating points, AC and noise now take the sequencer held
in its final state through the same kit buffers (wake_logic_held.spice).

2.2 Model path in command benches
---------------------------------

ngspice does not expand $ROOT in the d_cosim model path, so the sequencer
loaded nothing in the first transients and the latch was never clocked. The
trim package inlines the sequencer netlist with the path expanded.

2.3 Roll-off of more than one pole
----------------------------------

The common roll-off from 15 to 25 MHz comes from the equalizer pole and two
postamp poles, and a one-pole fit of ``1/|Z|^2`` against f^2 gave a negative
intercept at tt. The pole is now taken from the local slope of the
response at the band centre.

2.4 Operating points that fall back to a supply ramp
----------------------------------------------------

At ss_cold some operating points of the macro failed gmin and source
stepping, and ngspice fell back to a transient from a supply ramp, after
which vb_in (with the fast-charge leg off) was still low. The AC sweep then
returned codes with a third of their gain. Small-signal runs now add 1 pS
from every node to ground and 10 pS across junctions, start from one good
operating point written by wrnodev, and fail when any operating point falls
back. The slicing search runs each code on its own, again from the code
before it or with tighter tolerances where needed.

2.5 Co-simulation against a power-down edge
-------------------------------------------

A transient that raised pd again at 6 us stopped with a time reversal in
Icarus's VPI shim. The supply bench now takes power-down from a separate
transient held in power-down from the start.

2.6 Sign-off run time
---------------------

A whole sign-off run took 33 minutes of simulation on eight cores, against
the 30 minutes that CI aims at. Every trimmed run simulates two 9 us
transients of the macro (the confirming one and its own), about four minutes
each at one corner, and the function and wake rows take fifteen such runs
with their mismatch samples.

A whole .ci/run in a clean clone with the extracted core, the new rows and
both planted faults took 12.4 minutes on eight cores with nothing else
running (733% of one CPU), with the confirming transient started awake, the
noise bench trimming only the equalizer, and the supply-ramp wake run kept
out of the mismatch samples. With the model bench at tt, the sequencer's
OpenROAD flow and all four planted faults, a whole .ci/run in a clean clone
took 14.4 minutes on eight cores (101 CPU-minutes).

2.7 Paths in control lines
--------------------------

ngspice lowers the case of a path in a control line, so wrnodev wrote its
starting point to a folder that did not exist whenever the run folder had a
capital letter in its path, and the trim stopped with no starting point.
Every file that a control block writes is now named without its folder,
relative to the run folder that ngspice starts in.

3. Blocks from the first cut
============================

3.1 Bias
--------

A plain diode could not hold vb_in within 2 mV against 2 uA through the two
input resistors, so vb_in is regulated by a follower loop (46 ohm). The
fast-charge leg first kicked vbp and the reference when it turned off, then
pushed its mismatch current into vb_in (9 mV steps in half of the samples);
it is now a true diode at the same density behind a switch and 10 kohm, and
its step is 0.17 mV on average over ten samples at tt. Core noise reached
vb_in at 137 nV/rtHz until the leg's source took vbp through a 2 Mohm and
20 pF filter, which is precharged from a replica while fast is high.

3.2 Post-amplifier and latch
----------------------------

An lvt input pair left the postamp's first stage too little headroom (gain 3,
5.4 nV/rtHz); a regular pair with its body at vdd fixed both. An lvt pair in
the latch gave 10 mV of offset, so the latch uses a 28/0.5 regular pair. The
latch remembered its last decision by up to 4.6 mV at ff_hot until the SR
inputs got skewed inverters, and L=0.15 PMOS devices leaked up to 290 nA at
ff_hot, so every PMOS that is off while idle has L=0.35.

3.3 Sequencer
-------------

Twelve flops clocked in power-down would draw about 16 uA from Liberty
figures, so the counter's clock passes a latch-based gate on pd. A reset
held from power-up was then never seen in Icarus until the reset term was
written as always_comb, which runs once at time zero.

4. Corners and mismatch
=======================

The notes below come from closing every corner and the mismatch samples on
the schematic. Each figure names the bench that showed it; all are
schematic simulations.

4.1 Equalizer carry stepping back at ss_cold
--------------------------------------------

The bypass switches of R1 were regular nfet_01v8 devices. Their sources sit
up to 0.6 V above vss along R1, so with the body effect and a 1.7 V gate
drive the MSB switch had almost no overdrive at ss_cold, and the zero
stepped back by 2.6% from code 15 to code 16 (trim_range bench, ss_cold).
The switches are now nfet_01v8_lvt. The MSB and code 3 switches are sized by
hand (W 0.7 and 1 um) rather than by the binary rule, because a wider MSB
switch overcorrected to a 6% carry at ss_hot. Every carry is now monotonic
at the four corners.

4.2 Trim reach for the drawn core
---------------------------------

The longest zero was 136% of tau_in at ff_hot and the shortest 66% at the ss
corners, too little margin for the input capacitance that the layout adds.
R1 is now 23.1 kohm plus the code times 2.15 kohm, so the span is 41 to 56%
at the short end and 140 to 187% at the long end over the four corners
(trim_range bench). With these margins the largest step is 4.5% at the ss
corners, the least that 32 uniform codes allow.

4.3 Threshold placed with DC light
----------------------------------

The first trim turned the window's midpoint into a current and applied it
as DC light, but the DC gain of the integrating front end is not its pulse
gain, so the threshold landed 20 to 30 mV off at the latch input. The code
is now found from dark operating points, which give the latch-input level of
each code, and the latch's own offset is taken with short clocked dark runs
that find the code at which dout flips (trim bench). The residual offset
after trim is -2.3 to 0.9 nA over the four corners and -4.8 to 4.1 nA over
ten seeds at tt (function bench of the sign-off run).

4.4 Kickback in the confirming transient
----------------------------------------

The sampling delay and the window were read from the confirming transient at
every candidate delay, but that run was clocked at one delay, and the
latch's kickback after the falling clock edge stood in the latch-input
levels nearby. At ss_hot the 0.2 uA pulse read 78 mV at 20 ns and 99 mV at
22 ns. The confirming transient now runs with the clock held low, and it
starts awake from the operating point, which also removes 2.2 us of
simulated wake-up from every trim.

4.5 Post-cursor at 1 uA closing the window
------------------------------------------

With every postamp device saturated the window between the lowest one at
0.2 uA and the highest zero at 1 uA was still 7% at ss_hot. The equalized
channel was only 17.8 MHz wide (the equalizer pole, the postamp's 0.8 pF
input and its own poles), so one bit after a 1 uA pulse the latch input
still held 13 to 16% of it, which is 0.9 of the 0.2 uA pulse. The postamp's
second stage now has a 1 pF MIM capacitor across its source degeneration,
which places a zero near the equalizer pole. The window is then 67.6 to
88.4% over the four corners, every bit is received at both amplitudes, and the
noise at ff_hot is unchanged at 5.3 nA (function and noise benches). The
zero was sized on the final postamp as 1.4 pF across 2.3 kohm a side; 1 pF
gave a window of 45% at ss_hot and 1.4 pF 70% (trim bench, extracted core).

4.6 ref still moving when settle falls
--------------------------------------

With settle falling 20 cycles after fast, ref was 110 uV from its final
level at ss_cold (wake bench). It was still settling from the wake-up with a
time constant near 115 ns, and when settle opened its switch injected about
0.2 mV into the 20 pF at ss_hot. settle now falls 30 cycles after fast, and
the switch is 1 um wide. The error is then 5 to 20 uV at tt and ss_hot.
Note that ref also ripples by about 50 uV with the pattern and sits up to
0.6 mV above its dark operating point while the macro receives, so the wake
bench compares means over whole cycles of the same run.

4.7 Slicing DAC matching and settling
-------------------------------------

The weak-inversion units of 0.5 by 1 um had a current sigma near 20%, so the
carries stepped back by several LSB in mismatch and two of ten samples
stopped in the trim. The DAC is now 255 PMOS units of 0.42 by 8 um in
moderate inversion, each carrying 8 LSB, followed by an NMOS mirror that
divides by eight. Each bit is switched at its gates, so an off bit leaves the
shared gate line. The reference stays vbn across res_high_po, held by the
amplifier and follower loop.

Several steps failed on the way (slice_dac bench). A PMOS diode could not
take the follower's current directly, because the gate line sat below vbn at
ss_cold, so the current now passes an lvt PMOS mirror and an NMOS mirror. A
narrow power-down switch on the PMOS rail starved the wake-up and the gate
line crawled with a 400 ns time constant, and at L=0.15 a wide one leaked
118 nA at ff_hot, so it is 48 um wide at L=0.5. The loop's tail device had
only 40 mV of margin until the input pair was widened, which took the phase
margin from 74 to 62 to 66 degrees (stability bench). The bench's wake-up
transient rang on the trapezoidal rule and uses Gear integration.

The DNL sigma over ten samples is 0.12 to 0.33 LSB at the carries from 56 to
112, the LSB is 8.0 to 10.5 nA over the corners, and every step from code 48
to 112 rises in every sample. The carry into code 128 still steps back in two
of ten samples, outside the codes that the trim uses. The DAC now draws
17.4 uA at tt, against 3.3 uA before, for a settling error of 0.10 LSB at
ss_hot 0.9 us after bias_ok.

4.8 Leakage walking the vb_in reference
---------------------------------------

At ff_hot, ref drifted by about 90 uV a microsecond after the wake-up, and
so did vb_in (wake bench with vb_in and the bias filter node saved). The
PMOS that pulls the filter node gs to vdd in power-down was L=0.15, and its
leakage at 85 C charged the 20 pF filter of the MPS gate by 0.2 mV a
microsecond after the fast-charge leg had precharged it. It is now L=0.5,
and ref stays within its ripple from 0.3 us after fast falls.

4.9 Post-amplifier out of saturation
------------------------------------

The postamp bench fed vbp from an ideal 10 uA source, so it never showed
that with the real bias the tail current, and with it the drop on the first
stage's loads, runs from 0.81 to 1.28 times its tt value over the corners,
while the regular input pair's sources sat only 0.95 V up at the hot
corners. The input pair was in triode at ss_hot and ff_hot. The bench now
takes vbp from the bias block, through a bench-only filter so that its noise
figure is the postamp's own. The input pair is hvt, which lifts its sources,
the first stage's loads put mid_n at 0.61 V at tt, and the second stage is an
lvt pair degenerated by 2.3 kohm a side, whose gain is a resistor ratio.
Every device keeps at least 149 mV of Vds - Vdsat at both input common
modes and every corner, and the gain is 14.3 to 15.1 (postamp bench).

Three tries did not last. A first pair matched to the first cut's bench
figure of 1.19 pF of input capacitance slowed eq_out, because that bench
drove the inputs in antiphase and the real load is 0.81 pF. An RC on the
tail gates against the bias core's noise kept the bias from starting in the
macro. Dummy charge cancellers on the latch clock overcompensated its
kickback by 600 mV at the rising edge.

The postamp's input noise is 4.32 nV/rtHz at ss_hot against the plan's 4,
and 3.56 to 3.79 at the other corners, because the PMOS pair reaches a
gm/Id of only about 16 at 85 C and the power budget leaves no more current.
The macro noise row holds with it.

4.10 Latch kickback
-------------------

The StrongARM's input pair was 28 um wide, and its channel charge at the
falling clock edge kicked the latch input by 50 mV differentially (postamp
bench, first cut). The pair is now 20 um, which keeps the offset sigma at
3.2 mV over ten samples (latch bench) and brings the differential kick to 13
to 15 mV at the 0.2 uA pattern, with about 1 mV left at the next rising edge.
The common-mode kick of 335 to 545 mV is the same channel charge landing on
both inputs alike, and the latch decides on the difference.

4.11 Drawing fe_core
--------------------

Several slips of the first layout script were caught by LVS, DRC or the
extracted simulation. A layer painted after a via cut it, so every contact is
now painted last, lowest level first. Resistor ends off the 5 nm grid gave
slivers, so they are rounded to the grid, which moves L by 5 nm at most. The
PMOS load row needed its N-tap under its whole length (LU.3). Magic counted
metal 4 over metal 3 inside the MIM as wiring, 45 fF across C1, until the top
plate was contacted along one edge only. Two straight halves of Rr in series
added a contact head (1.9% of Rr), so each Rr is a U of one piece. Dummy
resistors on a net of their own left a singular matrix in the macro's
transient, so they are tied to vss. Side-by-side spines of pd_in and rep_in,
and of pre_out and rep_pre, coupled 7 to 14 fF, and quiet nets now run
between them.

The extracted core's input time constant is 3.3% longer than the
schematic's, from about 20 fF of wiring on pd_in and 1.7 fF to pre_out that
counts through the Miller gain. The longest zero at ff_hot is then 136.7% on
the macro (trim_range bench, extracted), 6.7 points of margin rather than
the 10 that were aimed for, and core_trim_coverage is 39.7 to 53.9% over the
corners (fe_core.toml sign-off).

4.12 Post-amplifier noise, three attempts
-----------------------------------------

The plan gives the postamp 4 nV/rtHz of input noise (postamp bench, largest
from 1 to 20 MHz). Three designs were tried. A regular PMOS pair with its
body at vdd, the first cut, left the input pair in triode at the hot corners
(R10). An hvt pair of 700 um with 15-square loads gave 4.59 nV/rtHz at
ss_hot. The same pair with 33-square loads of twice the width and the second
stage degenerated gave 4.32, and 4.28 with the zero of 4.5 in place. The
kit's PMOS reaches a gm/Id of only about 16 at 85 C, and meeting 4 nV at
ss_hot needs about 300 uA in the first stage, 80 uA more than the 2 mW budget
leaves. The row stays listed as unmet. The macro noise row, which this budget
serves, is met at every corner.

4.13 Blocks at the crossings of the ranges
------------------------------------------

Each block's shortest bench ran once outside CI (make crossings) at five
corners that cross the specification's ranges: ff at 85 C and 1.7 V with
resistors and capacitors low, ss at -20 and 85 C and 1.7 V with them low, and
ff at -20 and 85 C and 1.9 V with them high. The table below gives the
figures that come nearest their limits, all from the schematic but fe_core,
which is extracted.

===================== ========== ============== ============= =============== ==============
Figure                ff_hot_low ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high
===================== ========== ============== ============= =============== ==============
bias start, ns        95         122            178           240             236
bias_ok, ns           69         77             93            40              52
loop margin, deg      63.4       64.4           63.8          68.4            68.2
DAC LSB, nA           10.0       11.1           11.1          7.65            7.50
DAC sourcing, uA      0.481      0.542          0.540         0.368           0.361
DAC settling, LSB     0.018      0.001          0.010         0.042           0.179
longest zero, %       137.4      142.8          145.8         169.7           170.5
largest step, %       3.98       3.48           4.10          4.34            4.73
postamp margin, mV    158        272            115           601             251
postamp gain          13.4       16.6           16.4          13.0            12.9
postamp noise, nV     3.92       2.98           3.59          3.78            4.60
latch decision, ns    1.52       2.05           1.84          1.17            1.21
wake, us              1.43       1.37           1.49          1.31            1.35
ref error, uV         4.0        20.6           4.5           1.9             16.0
===================== ========== ============== ============= =============== ==============

Every block works at every crossing, and every figure that has a row holds
but the postamp noise at ff_hot_rc_high (4.60 nV/rtHz, see 4.12). At
ff_cold_rc_high the trim's AC sweep stopped: an operating point inside the
one-session sweep of the 32 codes fell back to a transient one. The sweep now
runs every code on its own from its own starting point when that happens, and
the wake bench then gave the figures in the table. tests/test_ac_sweep.py
keeps that case: a sweep session that fails sends each code to its own run.

5. Channel model
================

5.1 Reference coupling loaded eq_out twice
------------------------------------------

ref follows eq_out by about 2% above 1 MHz, through the post-amplifier's
input pair (half its Cgs against the 20 pF filter). The first model drew this
as a capacitor from eq to ref, which also loaded eq with 0.43 pF that the
fitted eq_out capacitance already held. The model's channel was then 12%
slow at 50 MHz, and its eye at 0.2 uA was 92.4% against 95.2% on the
transistors (model bench at tt, fe_core extracted). The coupling is now a
current into ref alone, and the model's AC matches the fitted equations to
0.4%; the eye error fell to 0.37 points.

5.2 Reference fit below the filter's corner
-------------------------------------------

A complex fit of ref over eq_out gave a negative time constant, because the
replica adds its own share of vb_in's movement to ref below the filter's
corner, and the input pair's tail delays the coupled part by a few degrees
above it. The fit now takes the plateau's magnitude from 1 to 10 MHz and the
corner where the magnitude falls to 0.707 of it.

5.3 Dark level of the model
---------------------------

The divider of R1 and R2 has a DC ratio of 0.0566 at the operating point but
0.0561 in AC, because the poly resistors' voltage coefficient bends the large
signal ratio. The model's dark level at the latch input was 4.7 mV below the
transistors'. R2 now returns to a small offset (0.3 mV at tt) in the model, so
that eq's dark level is the operating point's.

5.4 Model fault
---------------

With C1 and C1R drawn 15.22 um a side (the planted fault), the model bench
reads C1 as 0.47 pF rather than 0.94 pF from the extracted netlist, the trim
takes the last code (31), and the eye at 0.2 uA falls to 81.6% on the
transistors and 81.2% on the model (model bench at tt, run by hand on a
patched copy). trim_high is 78.3% and fails, which is the row that the fault
entry names.

5.5 Noise record not repeatable
-------------------------------

The long noisy run of the model gave 3.247 and 3.250 mV rms in two runs with
the same seed. ngspice's trrandom draws its values while the deck is read,
so a seed set in the control block came too late and each run drew its own.
The model deck now sets the seed as an option line, and two runs of the deck
gave identical waveforms.

6. Sequencer logic
==================

6.1 Worst slack for each corner
-------------------------------

This OpenROAD's report_worst_slack has no -corner option (STA-0562), so the
flow's slack script asks sta::worst_slack for each corner of the final
database in turn. The logic_flow bench reads the two corners' figures from
that report and fails when either is missing.

6.2 Constant arrays in Icarus
-----------------------------

Icarus 13 refuses an unpacked array as a localparam, so the testbench's
table of pd phases is a variable that is filled at time zero.

6.3 Latch model on the wrong clock
----------------------------------

In a one-off run of the routed netlist with the kit's functional cell models
and 50 ps unit delays, lat_en was still high at a clock edge 0.1 ns after pd
rose, and the testbench's latch model counted a decision that the reference
did not. In the macro the latch is clocked by clk gated with pd (the and2b
cell), so the model now decides on that clock. RTL results did not change,
and the routed netlist then passed the testbench with no failure.

6.4 Fault runs cost a whole sign-off
------------------------------------

signoff run --only faults first runs every row on a clean copy, at least
15 minutes, so the logic fault was also checked by hand: with the patch
applied to a copy, the logic bench printed 9335 failures and no unknown
output.

7. Trim through the pins, held over the range
=============================================

7.1 Trim reading inner nodes
----------------------------

The production trim read the latch input (xrx.lat_p and xrx.lat_n) in its AC
sweep, its confirming transient and its dark levels, and the macro has no
pin there, so no tester could run it. The macro now has a test output
(test_out): in test mode a PMOS follower and an NMOS follower a side buffer
the latch input onto test_p and test_n, which a tester loads with 10 pF. In
mission mode its current sources are cut by series switches and the pins are
pulled to vss. The trim reads only v(test_p) - v(test_n) and dout, and every
control block that it runs is checked against the list of the macro's pins
(tests/test_trim_pins.py). The buffer's gain (0.79) and offset are common to
every code, so they cancel in the trim's level differences.

7.2 Codes held away from the trim condition
-------------------------------------------

Every bench now trims at 1.8 V and 27 C on the corner's process, resistors
and capacitors, from a copy of the corner's header, and runs at the corner
with the codes held. The first held-code runs (signoff sim, extracted core,
trim and clock at 17.5 ns after the light's bit edge) put the worst bit
3.8 (ss_cold, ff_hot) to 6.2 (tt) times the latch-input noise, against 7.
The latch trip point moved from the window's midpoint by +10 mV at ss_cold
and -12 mV at ss_hot. Operating points of the dark macro at ss (slicing code
48, 27, -20 and 85 C) showed rep_pre moving against pre_out by -8 mV cold and
+9 mV hot. The replica drove the same equalizer network as the main channel,
so it carried the main channel's equalizer current (about 10 uA) at half the
bias, and its 6.2 kohm gain resistor matched the dark levels at 27 C only. The
replica's equalizer segments are now half as wide (twice the resistance, C1R
at half area) and RGR is RG's length at half its width, so the replica is a
half-scale copy. The same operating points then move by 1 mV.

7.3 Settling of ref with the half-scale replica
-----------------------------------------------

eq_rep's output resistance doubled with the replica's network, and ref
charges from it through the settle switch with a time constant near 200 ns
at ss_hot (wake bench traces). With settle falling at count 60, ref was still
177 uV (ss_cold) from its final level, against 50 uV. settle now falls at
count 80 and the latch clock starts at count 82, which gave 9 uV (ss_cold)
and 38 uV (ss_hot) and a wake-up of 1.79 and 1.83 us in the wake bench at
those corners (signoff sim, extracted core).

7.4 Noise margin, three attempts
--------------------------------

The row asks for the worst bit of the function pattern at least 7 times the
rms noise at the latch input. Each attempt was run with signoff sim at one
corner a run, fe_core extracted unless stated. The ratios are listed below.

=============================================== ====== ======= ====== ======
Attempt                                         tt     ss_cold ss_hot ff_hot
=============================================== ====== ======= ====== ======
clock at 19.5 ns, no band limit                 7.60   5.98    6.36   4.95
1: 100 fF from each latch input to vss          7.46   5.36    5.82   4.71
1: 150 fF from each latch input to vss          7.79   5.07    4.56   4.99
2: half-scale replica, schematic core           7.95   7.86    9.64   5.69
2: half-scale replica, clock at 19.0 ns         6.55   7.70    8.47   6.12
3: half-scale replica and 100 fF, 19.0 ns       7.49   6.78    8.22   7.09
3: the same, clock at 19.4 ns (sign-off run)    7.98   7.75    8.38   7.13
=============================================== ====== ======= ====== ======

The band limit alone (attempt 1) cut the noise at the latch input by 17 to
25%, but it shrank the window at ss and the threshold's drift still set the
worst bit, so the ratio fell there. The half-scale replica (attempt 2) removed
most of the drift, and ff_hot was then left short by its noise, which is flat
to about 70 MHz at the latch input because M1's channel noise rises with
frequency at the input node. With both (attempt 3) every corner but ss_cold reached 7, and the clock
phase of 7.5 brought ss_cold there too.
With 150 fF the window at ss_cold fell to 48% and the ratio at ss_hot to 4.6
(attempt 1), so 100 fF is kept. The latch's own noise is
an estimate, 4 kT gamma / (gm T) with gm 0.8 mS and T 0.15 ns from a
transient of the latch alone at tt and gamma 2, about 0.6 mV rms.

7.5 Clock phase
---------------

The phase is the system's, so one value serves every corner. With the final
design and the clock at 19.0 ns the error-free range of phases was 15.1 to
22.2 ns at tt, 16.8 to 22.9 ns at ss_cold, 16.1 to 23.2 ns at ss_hot and
12.0 to 21.8 ns at ff_hot (signoff sim, extracted core), and ss_cold's worst
bit grew by about 0.6 mV for each 0.1 ns later. 19.4 ns keeps at least
2.4 ns from both ends at every corner and lifts ss_cold's ratio from 6.78 to
7.75.

7.6 A layout variable overwritten
---------------------------------

The equalizer procedure of the core's layout script took the segment width as
a parameter named width, which the switch code in the same loop also set, so
every segment after the first switch was drawn at that switch's width. LVS
caught it (W 0.7 to 2 um against 1 um); the parameter is now segment_width.

7.7 Crossings with held codes
-----------------------------

make crossings ran once outside CI on the final design. The held-code
function at ff, 1.7 V, -20 C (resistors and capacitors low) and at ss, 1.9 V,
-20 C (high) received every bit. Their noise margins, 6.43 and 6.46, are
below the 7 of the locked corners. At ff, 1.7 V, -20 C the worst bit is
14.3 mV against 2.23 mV of noise, because the 1 uA post-cursor is largest
cold at low supply, and at ss, 1.9 V, -20 C the window is 46.8%. The
sampling window is 2.2 ns at both. These corners are outside the lock, so no
row judges them.

The block benches met every row at the seven crossing corners but two. The
post-amplifier's noise is 4.60 nV/rtHz at ff, 1.9 V, 85 C with resistors and
capacitors high (the pending row of 4.12). The stability bench found no
operating point at ss, 1.9 V, -20 C: every seeded variant of the vb_in loop's
run fell back to a transient operating point, so that crossing has no phase
margin figure and stays a listed miss. The wake-up was 1.73 to 1.89 us
(1.89 us at ss, 1.7 V, 85 C, resistors and capacitors low), with ref within
3 to 37 uV when settle falls.

7.8 Sign-off run time
---------------------

The function session per corner holds the 27 C trim, the clocked held-code
transient, the held-code run with the clock held low and one .noise, and its
run time is close to that of the earlier function bench, because the quiet
run starts awake and takes about 20 seconds. A whole .ci/run in a clean clone,
with an empty HOME and nothing else running on the machine, took 17.5 minutes
on eight cores (1051 s, exit 0), against 14.4 minutes before this change.
The split of that rise between benches was not measured.


8. Margins at five corners
==========================

The lock gained ff_hot_rc_high (ff, 1.9 V, 85 C, resistors and capacitors
high), where the held-code window was 38.1%, the noise margin 4.73 and the
sampling window 1.9 ns. The figures below come from signoff sim runs at one
corner a run, fe_core extracted and every other block as its schematic, and
from probe runs of the same netlists at fixed codes (window and levels with
the clock held low, .noise and AC with the macro awake). Probe runs are named
as such.

8.1 Window at ff_hot_rc_high
----------------------------

The window was already 27.5% at the 27 C trim on that process, so the cause
was looked for at the trim condition. Probe runs at 1.8 V and 27 C on the
ff_hot_rc_high process gave the window below for each equalizer code, read at
the latch input. The trim's AC flatness picked code 13.

==== ========= ========================================
Code Window, % Next bit after an isolated 1 uA pulse
==== ========= ========================================
10   -12.1     43.4 mV of 400.6 mV (10.8%)
12   20.4      35.4 mV of 396.9 mV (8.9%)
13   35.0      31.3 mV of 395.4 mV (7.9%)
15   58.7      24.6 mV of 392.6 mV (6.3%)
17   67.6      20.7 mV of 391.2 mV (5.3%)
==== ========= ========================================

The window is set by the 1 uA post-cursor one bit later, which at tt is 4.5%
of the pulse (code 15). AC runs of the awake macro show why. The
transimpedance to eq_out, with the input pole cancelled by the lead
equalizer, is one pole at 21 MHz at tt and 17.5 MHz at ff_hot_rc_high,
because R2, C1 and the wiring move with slow passives while the
post-amplifier's 0.83 pF input does not. The post-amplifier's zero sat near
24 MHz (1.4 pF across 2.3 kohm a side), above that pole at every corner, so
part of the pole was left uncancelled and the latch input fell 3 dB at 31 MHz
at tt and 27 MHz at ff_hot_rc_high, with a droop of 1.5 to 2 dB already at
20 MHz. An overboosted code hides part of this with its slow undershoot, so
the widest window lies two to four codes above the flattest one. The flatness
pick itself was checked by moving its band (100 kHz to 2, 3 and 5 MHz) and
its roll-off fit (25 to 40 MHz) on the saved AC sweeps of every corner of an
intermediate design (2.3 pF zero, 150 fF at each output), and the picked code
moved by one at most. The trim method is kept and the
uncancelled pole is mended in the chain (8.2).

8.2 Band limit, three attempts
------------------------------

The plan's band limit is one dominant pole near 30 to 40 MHz after the
equalizer, with the post-amplifier's own poles well above it. The latch
input's density was flat at 270 to 330 nV/rtHz to 30 MHz at tt, because
M1's input-referred noise rises with frequency while the chain's response
stays up to the post-amplifier's output pole (141 MHz). Three ways were
tried, in probe runs at fixed codes (tt code 15, ff_hot_rc_high code 13 and
ss code 12 at 27 C for the window, the trimmed codes at the corner for the
noise to 500 MHz).

============================================== ====== ========= ======== ======== ========
Post-amplifier                                 Window Window    Window   Noise    Noise
                                               tt, %  ffrc, %   ss, %    tt, mV   ffrc, mV
============================================== ====== ========= ======== ======== ========
as landed: zero 1.4 pF, 100 fF at each output 62.0   35.0      54.1     2.80     2.88
1: 200 fF at each output                       52.7   16.4      35.6     2.45     2.49
1: zero 1.8 pF, 300 fF at each output          59.3   14.4      34.7     2.31     2.33
2: zero 1.8 pF, 100 fF                         80.2   55.2      75.7     2.93     2.99
2: zero 2.3 pF, 100 fF                         92.8   74.5      93.1     3.05     3.11
3: zero 2.9 pF, 150 fF                         see below
============================================== ====== ========= ======== ======== ========

A pole added at the latch input (attempt 1) cut the noise by up to 19%, but
it stacked on the uncancelled equalizer pole, and the window fell by more
than the noise at every corner. Moving the post-amplifier's zero down onto
and below the equalizer pole (attempt 2) removed the droop, and the window
grew far more than the noise. Attempt 3 put the zero at 12 MHz (2.9 pF) and
150 fF at each output. The function bench gave noise margins of 10.34
(ff_hot_rc_high), 12.77 (ss_cold) and 8.35 (ff_hot), but the postamp bench
left 5.38 mV of kick at ss_hot 0.2 ns before the next edge, against 5
(kickback_residual), because the kick decays through the outputs' time
constant (8.3). The design keeps the 2.9 pF zero and 100 fF at each output.

With it the latch-input transimpedance is flat within 0.4 dB to 20 MHz and
falls 3 dB at 40 MHz at tt, 33.5 at ss_cold, 31.6 at ff_hot_rc_high and 50 MHz
at ff_hot, and about 40 dB a decade above (probe AC at the trimmed codes).
The model bench fits the post-amplifier at tt with its zero at 11.7 MHz and
poles at 21.5, 120 and 153 MHz, against the equalizer pole at 20 MHz. Above
20 MHz the zero and the two low poles act as one pole at 37 MHz, the chain's
band edge, and the post-amplifier's other poles lie three to four times
higher. The noise at the latch input rose, and the worst bit rose
more. Its rms to 35 MHz and to 500 MHz is given below, before and after, at
the trimmed codes of each design (probe .noise runs).

=============== ============== =============== ============= ==============
Corner          Before, 35 MHz Before, 500 MHz After, 35 MHz After, 500 MHz
=============== ============== =============== ============= ==============
tt              1.73 mV        2.80 mV         2.01 mV       3.14 mV
ss_cold         1.87 mV        2.68 mV         2.18 mV       3.02 mV
ss_hot          2.07 mV        3.07 mV         2.43 mV       3.45 mV
ff_hot          1.44 mV        2.67 mV         1.64 mV       3.00 mV
ff_hot_rc_high  1.93 mV        2.88 mV         2.23 mV       3.20 mV
=============== ============== =============== ============= ==============

The density is still about flat to 30 MHz and falls above 50 MHz, so about
60% of the noise power still lies above 35 MHz. The noise row is taken at the
input and did not move: 4.43, 3.86, 4.71 and 5.29 nA at tt, ss_cold, ss_hot
and ff_hot in the sign-off run, against 4.44, 3.86, 4.72 and 5.31 before, and
4.52 nA at ff_hot_rc_high.

8.3 Kick at the next rising edge
--------------------------------

The clocked and the clock-held-low runs were compared bit by bit 0.2 ns
before each rising edge, at ss_hot with codes 11 and 61 held, on the design
before 8.2 (probe runs saving the inner nodes). The latch input differed by
-0.74 to 3.6 mV, by 1.75 mV on average after a one and by -0.12 mV after a
zero, so the previous decision is still there at the next edge. ref moved by
at most 7 uV, eq_out by 3 uV and vbp by less than 1 uV, and both first-stage
outputs by the same 0.04 to 0.08 mV. The path is the latch input itself: the
StrongARM's reset at the falling edge kicks both inputs through the input
pair's gate capacitance (a common-mode step of 230 to 540 mV in the latch
bench), and the remainder decays through the post-amplifier's outputs,
about 11 kohm against the 100 fF capacitor and the inputs that they drive,
for the 10 ns to the next rising edge. With
150 fF at each output the difference grew to 5.9 mV (probe run), so that
capacitance stays at 100 fF. Cutting the path needs the StrongARM to reset
soon after it decides, or a buffer before it, and either changes the latch's
topology, so it is listed in signoff/pending (kick_cut). noise_margin reads
the clocked wave at the edge meanwhile.

8.4 Margins against the latch's trip point
------------------------------------------

The function bench now takes every level, worst bit and phase range against
the latch's trip point: the dark latch input at the corner midway between
the slicing codes either side of the trim's flip, in mission mode with the
codes held. The worst bit is read both on the clocked wave at the edge and
on the clock-held-low wave over the 1 ns aperture, and the row takes the
lower. The final design gave the figures below (signoff sim, one corner a
run).

=============== ======== ============== ================== ============
Corner          Trip, mV At the edge, mV Over aperture, mV Noise margin
=============== ======== ============== ================== ============
tt              1.31     38.53          38.33              12.03
ss_cold         -0.21    39.12          40.96              12.78
ss_hot          -1.46    41.52          41.78              11.87
ff_hot          -0.51    24.89          24.55              8.03
ff_hot_rc_high  1.04     34.61          34.66              10.64
=============== ======== ============== ================== ============

8.5 Sign-off run time
---------------------

A whole .ci/run in a clean clone, with an empty HOME, the lock of five
corners and nothing else running on the machine, took 38.6 minutes on eight
cores (2319 s, exit 0, 288 CPU-minutes), over the 30 minutes aimed at. The
analog sign-off of teloq.toml took 2264 s of it and its faults 30 s, and
fe_core.toml about a minute. The function bench dominates: 15 runs (five
corners and ten seeds) of 9 to 11.5 minutes each under the full load,
of which the clocked PRBS7 transient from the wake-up takes about 6.7 minutes
at tt against under a minute for the clock-held-low run. The trim bench's
five runs took about 8 minutes each, the wake bench's ten 4 to 8 and the
supply bench's six 4 to 6. The clean-clone run of the previous design with
four corners took 17.5 minutes (7.8). The simulated time that
carries no information in these runs is mainly the 2.2 us of wake-up before
the pattern in the clocked function and trim transients and in the supply
bench's active run, about a quarter of each, which the wake bench already
covers. Cutting it is listed in signoff/pending (ci_run_time).
