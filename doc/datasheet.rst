.. ===========================================================================
.. datasheet.rst                TELOQ receiver front end datasheet
.. ===========================================================================

=============================================
TELOQ 50 Mb/s optical receiver front end
=============================================

1. Description
==============

TELOQ is a 50 Mb/s NRZ optical receiver front end, a hard macro on SKY130
(sky130_fd_pr devices, 1.8 V core). The photodiode current integrates on the
gate of a common-source preamplifier whose input node returns to its bias
through a 40 kohm res_high_po resistor, so the input pole sits near 3 MHz and
the resistor's noise current stays small. A passive lead equalizer with a
trimmed series resistor places its zero on that pole. A half-scale replica of
the preamplifier and equalizer, held dark and filtered to about 120 kHz,
gives the slicing reference, and a current DAC into the replica's input sets
the threshold. A two-stage PMOS-input post-amplifier, whose second stage has
a zero below the equalizer pole, gives the channel one band edge near 37 MHz
and drives a StrongARM latch that retimes the bit on the rising clock edge.

A beta-multiplier bias with start-up feeds every block, and a sequencer on
the clock releases the blocks in order after power-down. The sequencer is
synthesisable SystemVerilog and runs in ngspice through d_cosim. In test mode
a buffer brings the latch input out to two pins, so the production trim reads
only pins. A Verilog-A model of the linear channel, whose parameters are
extracted from block runs at the corner, serves the records that are too long
for transistor simulation.

The front-end core (both preamplifiers, both equalizers with their switches
and both Rr) is drawn in Magic and simulated from its extraction with
capacitance. Every other block is simulated from its schematic with junction
areas and estimated wire loads. Noise figures are estimates from .noise.

2. Pins
=======

The macro has the pins below. Every digital input is a 1.8 V CMOS level.

=========== ========= ===================================================
Pin         Direction Function
=========== ========= ===================================================
vdd, vss    supply    1.7 to 1.9 V
pd_in       analog    photodiode cathode, anode on vss; light pulls it down
clk         in        50 MHz clock; the latch decides on its rising edge
pd          in        power-down, active high, asynchronous
eq[4:0]     in        equalizer code, static
slice[7:0]  in        slicing DAC code, offset binary with zero at 48
dout        out       retimed bit, 1 for light
ready       out       high once the wake-up sequence has ended
test        in        test mode, active high; low in mission mode
test_p      analog    test output, latch input buffered, 10 pF load
test_n      analog    test output, complement of test_p
=========== ========= ===================================================

test_p and test_n carry the latch input through a buffer of gain 0.79 while
test is high, for the production trim of section 5. With test low the buffer
draws no current and holds both pins at vss.

3. Operating conditions
=======================

The macro is specified over the conditions below, with a photodiode of 1 pF
and 1 nA of dark current. Every characteristic is given at the five corners
of the table that follows.

======================== ================================================
Condition                Range
======================== ================================================
Supply                   1.7 to 1.9 V
Temperature              -20 to 85 C
Data                     PRBS7 NRZ, 50 Mb/s, 0.2 to 1 uA peak
Clock                    50 MHz
Clock phase              rising edge 19.4 ns after the light's bit edge
Trim                     once, at 1.8 V and 27 C (section 5)
======================== ================================================

The clock phase is set by the system. It is counted from the start of the
light's 1 ns bit edge at pd_in, and every bench uses it.

======== ======= ====== ====== ==========================
Corner   Process Supply Temp   Resistors and capacitors
======== ======= ====== ====== ==========================
tt       tt      1.8 V  27 C   typical
ss_cold  ss      1.7 V  -20 C  high
ss_hot   ss      1.7 V  85 C   high
ff_hot   ff      1.9 V  85 C   low
ff_hot_  ff      1.9 V  85 C   high
rc_high
======== ======= ====== ====== ==========================

4. Operation
============

4.1 Signal path
---------------

M1 (nfet_01v8_lvt, W 48 um, L 0.35 um) runs at about 450 uA and gm/Id near
12.5, set by vb_in from a regulated copy at the same current density in the
bias block. Its load is a PMOS current source of 100 uA in parallel with a
3.2 kohm resistor to vdd, which sets the gain near 12. The equalizer is R1
(23.1 kohm plus 0 to 31 steps of 2.15 kohm, bypassed by lvt switches) in
parallel with 0.94 pF from the preamplifier output to eq_out, and 3.4 kohm
from eq_out to vss. The replica is a half-scale copy: half of M1 and of its
load, the equalizer at twice the impedance (segments at half width, C1R at
half area), and a gain resistor of twice RG. It therefore carries half of
every current of the main channel, and its dark level follows the main one's
over temperature and supply.

The reference filter is 65 kohm and 20 pF of MIM, and a 1 um switch across
the resistor closes while settle is high. The post-amplifier takes eq_out and
ref on a 700 um hvt PMOS pair loaded by 5.6 kohm, followed by an lvt pair
degenerated by 2.3 kohm a side and loaded by 11 kohm. A 2.9 pF MIM across the
degeneration places a zero near 12 MHz, below the equalizer pole (17 to
27 MHz over the corners). Above 20 MHz the zero, the equalizer pole and the
stage's own low pole act as one pole near 37 MHz at tt, so the latch input is
flat within 0.4 dB to 20 MHz and one bit after a 1 uA pulse it is back within
a few percent. A 100 fF MIM from each output to vss sets the outputs' pole
near 120 to 150 MHz. The gain is 12.9 to 15.2 over the corners.

4.2 Test output
---------------

With test high, a PMOS follower (100 uA) and an NMOS follower (about 1.3 mA,
gm near 14 mS) a side buffer lat_p and lat_n onto test_p and test_n. Their
current sources take the vbp units of the bias block through series
switches, so vbp carries the same load in both modes. With test low the
switches are open and the pins, the followers' sources and the sink's mirror
are pulled to vss. The buffer's load on each latch input stays in every
bench, about 1 fF in test mode and 5 to 6 fF in mission mode (test_out
bench, schematic).

4.3 Power-down and wake-up
--------------------------

With pd high the bias lines are pulled to their rails, M1 and the PMOS loads
are off, switches open the gain resistors' path through the equalizers, and
the sequencer's clock stops at its own gate. Release of pd starts the bias.
bias_ok rises once the reference current passes half its final value, and the
sequencer counts from there through a two-stage synchroniser. The steps are
listed below.

====== ================================ =====================================
Count  Action                           Reason
====== ================================ =====================================
0      fast-charge leg on, settle high  reset state, also after a supply ramp
30     fast-charge leg off              vb_in and both gates have settled
80     settle low                       ref within 50 uV of its final level
82     latch clock and ready on         first decision
====== ================================ =====================================

Counts are clock cycles after the synchroniser releases the counter. The
figure below shows a wake-up at tt from the wake bench of the sign-off run,
with light from the start and the first correct bit marked in its title.

.. image:: wake_tt.png

5. Production trim
==================

Each part is trimmed once, on the tester, at 1.8 V and 27 C, and its eq and
slice codes are then held at every supply and temperature. The trim reads
only the pins. It drives pd_in with light, clk, pd, test and the code pins,
and reads dout and the test output (test_p - test_n with test high, 10 pF on
each pin). The test output's gain and offset are common to every code, so
they cancel in the level differences below. The steps are listed below.

1. One ngspice session takes the AC transimpedance from pd_in to the test
   output for all 32 equalizer codes. Each response is divided by the
   roll-off that the codes share, a single pole fitted from the slope from
   15 to 25 MHz, and the code with the least ripple from 100 kHz to 5 MHz is
   kept.
2. One transient of PRBS7 at 0.2 and 1 uA, started awake from the operating
   point with the clock held low, confirms that the eye at 0.2 uA is open at
   the test output. The threshold is placed midway between the lowest one at
   0.2 uA and the highest zero at 1 uA, read at the clock phase of section 3
   over the latch's 1 ns aperture.
3. Dark operating points give the test-output level of the centre code and
   of the code eight above it. From that slope the code near the latch's
   decision level is predicted, and short clocked runs of the dark macro walk
   from there to the code at which dout flips. The level there is the
   latch's offset.
4. The slicing code is the one whose dark level lies below the centre code's
   by the threshold, offset added. Every code near the crossing is read, and a
   search that ends on code 0 or 255, or whose crossing lies outside the codes
   read, fails.

DC light is never used to place the threshold, because the DC gain of the
integrating front end is not its pulse gain. The trim does not choose the
sampling instant, which is the system's clock phase. Every bench of the
sign-off runs this trim in its own run, at the corner's process and resistor
and capacitor corner from a copy of the corner's model header at 1.8 V and
27 C, and then runs at the corner's own supply and temperature with the codes
held and test low.

6. Characteristics
==================

The table below gives each row of the specification and each row of the
project's own with its figure at each corner. Every figure comes from one
whole sign-off run of .ci/run in a clean clone (signoff run
signoff/teloq.toml). Every after-trim figure is taken with the codes of the
1.8 V, 27 C trim of section 5 held at the corner's own supply and
temperature, at the clock phase of section 3. The macro benches simulate
fe_core from its extraction (capacitance) and every other block from its
schematic, and the block benches simulate schematics. Rows with samples give
their range over the fixed seeds at tt (ten for function and window, five for
wake), each seed trimmed at 27 C, or their sigma where the limit says so. The
model row compares the Verilog-A model with the transistors, extracted core,
at tt only.

======================= ============== =========== ======== ======== ======== ============== =========== =========
Row                     Limit          tt          ss_cold  ss_hot   ff_hot   ff_hot_rc_high Bench       Source
======================= ============== =========== ======== ======== ======== ============== =========== =========
noise, nA rms           6 max          4.43        3.86     4.71     5.29     4.52           noise       extracted
eye_sensitivity, %      70 min         93.4        94.7     97.0     95.2     95.7           trim        extracted
eye_overload, %         50 min         90.8        87.4     95.4     95.0     88.9           trim        extracted
trim_low, %             70 max         45.5        51.8     53.8     39.9     48.7           trim_range  extracted
trim_high, %            130 min        157.5       179.9    182.3    137.5    171.8          trim_range  extracted
trim_step, %            5 max          3.94        4.47     4.80     4.12     4.87           trim_range  extracted
function, bits          0              0           0        0        0        0              function    extracted
function_mismatch, bits 0              0                                                     function    extracted
wake, us                2 max          1.73        1.79     1.83     1.77     1.75           wake        extracted
wake_mismatch, us       2 max          1.73-1.77                                             wake        extracted
power, mW               2 max          1.864                                                 supply      extracted
power_down, uA          2 max at 85 C  0.022       0.007    0.007    0.109    0.109          supply      extracted
bias_start, ns          500 max        214         201      149      174      236            startup     schematic
bias_ramp               1 min          1           1        1        1        1              startup     schematic
bias_loop               0.9 max        0.59        0.56     0.58     0.62     0.59           bias_loop   schematic
loop_stability, deg     45 min         65.8        68.7     68.4     62.6     68.2           stability   extracted
model_agreement, points 5 max          1.71                                                  model       model
logic_bench, failures   0              0                                                     logic_bench RTL
logic_reset, unknowns   0              0                                                     logic_bench RTL
logic_setup, ns         0 min          4.12                                                  logic_flow  routed
logic_hold, ns          0 min          0.157                                                 logic_flow  routed
logic_route             0 max          0                                                     logic_flow  routed
trim_window, %          40 min         87.1        76.0     94.0     91.9     78.5           function    extracted
window_mismatch, %      40 min         83.8-89.4                                             function    extracted
noise_margin, sigma     7 min          12.03       12.78    11.87    8.03     10.64          function    extracted
noise_margin_mismatch   7 min          10.87-12.08                                           function    extracted
sampling_window, ns     2 min          2.9         3.7      3.8      2.4      3.8            function    extracted
ref_settle, uV          50 max         21.7        13.3     43.4     38.6     3.2            wake        extracted
bias_ok_time, ns        250 max        59          76       91       51       52             startup     schematic
======================= ============== =========== ======== ======== ======== ============== =========== =========

The stability row gives the lesser of the two loops. The vb_in regulator has
69.0 to 70.0 degrees and the slicing DAC's loop 62.6 to 68.7 degrees. The
logic rows come from the sequencer's Icarus testbenches and from its routed
netlist at the slow and fast library corners (section 9). Every margin is
taken against the latch's trip point, the dark latch input at the corner
midway between the two slicing codes either side of the trim's flip code.
noise_margin is the worst bit of the function pattern, the lower of the
clocked wave at the clock edge and the clock-held-low wave over the latch's
1 ns aperture, over the rms noise at the latch input. That noise is the
.noise density integrated from 10 kHz to 500 MHz and an estimate of the
StrongARM's own input noise (0.48 to 0.57 mV), both estimates.
sampling_window is the distance from the clock phase to the nearer end of
the phases, on a 0.1 ns grid, at which every bit stays on its side over the
aperture. Those phases run from 12.8 to 22.3 ns
at tt, 15.7 to 23.1 at ss_cold, 15.3 to 23.2 at ss_hot, 9.8 to 21.8 at ff_hot
and 15.6 to 23.2 ns at ff_hot_rc_high after the light's bit edge. The latch
trips 1.31 (tt), -0.21 (ss_cold), -1.46 (ss_hot), -0.51 (ff_hot) and 1.04 mV
(ff_hot_rc_high) from zero at its input, and the worst bit on the clocked wave
at the edge is within 1.9 mV of the one over the aperture (design notes 8.4,
from signoff sim runs of the same design). The block rows below come from the same
run, on schematics.

======================= ============== =========== ======== ======== ======== ============== ==========
Row                     Limit          tt          ss_cold  ss_hot   ff_hot   ff_hot_rc_high Bench
======================= ============== =========== ======== ======== ======== ============== ==========
postamp_saturation, mV  100 min        423         347      271      149      251            postamp
postamp_gain            11.1 to 23.6   14.8        14.9     15.2     14.3     12.9           postamp
postamp_linearity, %    -10 to 10      4.2         7.3      3.4      3.3      2.7            postamp
postamp_noise, nV/rtHz  4 max          3.67        3.55     4.28     3.79     4.59           postamp
kickback, mV            30 max         10.0        9.0      9.8      10.9     10.3           postamp
kickback_residual, mV   5 max          1.59        2.98     3.48     1.15     2.68           postamp
latch_offset, mV        5 max, sigma   3.18                                                  latch
latch_decision, ns      3 max          1.47        2.05     1.84     1.21     1.21           latch
dac_lsb, nA             7.3 to 12.5    9.07        8.09     7.96     10.52    7.50           slice_dac
dac_range_source, uA    0.35 min       0.438       0.395    0.386    0.505    0.361          slice_dac
dac_range_sink, uA      1.3 min        1.87        1.67     1.64     2.18     1.55           slice_dac
dac_monotonic           1 min          1           1        1        1        1              slice_dac
dac_window_steps, LSB   0.9 max        0.15-0.51                                             slice_dac
dac_carry_64, LSB       0.5 max, sigma 0.33                                                  slice_dac
dac_settle, LSB         0.2 max        0.020       0.024    0.103    0.016    0.186          slice_dac
test_out_bandwidth, MHz 100 min        240         218      179      248      225            test_out
test_out_off, nA        50 max         0.18        0.03     1.62     6.28     6.29           test_out
test_out_isolation, dB  60 min         80.9        80.7     76.8     80.0     80.0           test_out
======================= ============== =========== ======== ======== ======== ============== ==========

The other carries of the DAC have a DNL sigma of 0.12 (code 56), 0.15 (80),
0.18 (96) and 0.15 LSB (112). The test output's rows are taken in test mode
(bandwidth, with 10 pF on each pin) and in mission mode (current and
attenuation from a 50 ohm source on test_p to the latch input, at 50 MHz).

The trim codes and levels from the trim bench of the same run are listed
below. The trim ran at 1.8 V and 27 C, so ss_cold and ss_hot share their
codes, and ff_hot_rc_high has codes of its own because its passives differ. Zt is the low-frequency transimpedance from the photodiode to the test
output, the window is that of the confirming transient at the test output,
and the offset is the dark test-output level at which dout flips.

========= ======= ========== ========= ============== ========== ===========
Process   eq code slice code window, % threshold, mV  Zt, kohm   offset, mV
========= ======= ========== ========= ============== ========== ===========
tt        14      58         87.3      -2.61          345        1.04
ss        10      61         74.1      6.50           476        -0.35
ff        19      58         88.2      -4.06          239        -0.37
ff, RC hi 12      63         66.9      12.62          379        0.51
========= ======= ========== ========= ============== ========== ===========

The figures below show the eye at the latch input at tt from the function
bench, and the transimpedance of all 32 equalizer codes from the trim bench,
both of the same run with fe_core extracted, drawn by doc/plots.py.

.. image:: eye_tt.png

.. image:: trim_ac_tt.png

7. Noise
========

The effective input noise current is computed from the .noise input density
at the latch input with the Personick integrals for a rectangular NRZ input
and a raised-cosine output (I2 0.562, I3 0.0868), fitting white, f and f^2
terms over the band up to the bit rate. It is an estimate: ngspice has no
periodic noise analysis, and the clocked latch is silent in .noise. At tt the
shares of the mean square are Rr 57%, M1's eight fingers 17%, R2 10% and the
vb_in reference device 4% (noise bench log of the same run). At ff_hot Rr
gives 52% and R2 14%. The stretch row of 4 nA is met at ss_cold only.

The method has a known case as its test: the channel term for 6.4 mS,
6.7 pF, a gamma of 2/3 and I3 of 0.036 at 50 Mb/s comes to 3.71 nA
(tests/test_personick.py). The figure below shows the input noise density at
tt from the noise bench of the sign-off run.

.. image:: noise_tt.png

8. Channel model
================

8.1 Equations
-------------

model/teloq_channel.va describes the channel from the photodiode to the
latch input in continuous time, and make model compiles it with OpenVAF to
build/model/teloq_channel.osdi, which signoff loads through its [spice] osdi
key. Node voltages are absolute, so the dark levels are the operating
point's. The equations are listed below, with s for d/dt.

============ ==================================================================
Node         Equation
============ ==================================================================
pd_in        i_ph + idark + (v_g - vb) / rr + (cpd + cin) s v_g + cgd s (v_g - v_pre) = 0
pre          go v_pre + cpre s v_pre + i_eq = (go + 1 / (r1 + r2)) (vpre0 + P(v_g - vg0))
eq           i_eq = (v_pre - v_eq) / r1 + c1 s (v_pre - v_eq) = (v_eq - v_off) / r2 + ceq s v_eq
ref          (v_ref - vrep) / rf + cf s v_ref + cx s (v_ref - v_eq) = 0
latch input  v_lat = H(s) vlim tanh(a0 (v_eq - v_ref - vos) / vlim)
============ ==================================================================

P(x) = p1 x + p2 x^2 + ... + p5 x^5 is the preamplifier's large-signal
transfer, fitted to a DC sweep of the photocurrent from -0.1 to 1.6 uA, which
takes the gate 64 mV below its dark level. The preamplifier is a Norton
source that gives exactly P at DC with the equalizer's load, and the Miller
term is the capacitor cgd from the gate to pre, so that it carries the
preamplifier's own gain at each instant. v_off is a fraction of a millivolt
that puts eq at its dark level, because the poly resistors' voltage
coefficient bends the divider's DC ratio from its AC one. The share of eq in
ref is a current into ref alone, because the input pair's load on eq is
already part of ceq. H(s) is the post-amplifier's dynamics at unit DC gain,

   H(s) = (1 + s / 2 pi fz) (1 + s / 2 pi fz2) / ((1 + s / 2 pi fp1) (1 + s / 2 pi fp2) (1 + s / 2 pi fp3)),

with fz the zero that the degeneration capacitor places below the equalizer's
pole, and fz2 a right half-plane zero (negative) from the second stage's
gate-drain capacitance.

8.2 Extraction
--------------

The model bench (command bench model) runs the production trim and extracts
every parameter at the corner from block runs of the awake macro at the
trimmed codes. Each block is probed at its own nodes in one AC run and one DC
sweep of the photocurrent, with fe_core extracted. C1 and CF are read from
the netlist (the extracted fe_core and the ref_filter schematic) and
measured on the kit's MIM model at the corner, which fixes the scale of the
equalizer and of the reference filter. The bench then simulates the model and
the transistors on the same PRBS7 light, started awake, and samples both at
the rising edge of the same clock source at the clock phase of section 3. Its log
lists every parameter with the run that gave it. The main parameters at tt,
from the model bench of the sign-off run, are listed below.

========= ============ =====================================================
Parameter Value at tt  Block run
========= ============ =====================================================
rr        40.1 kohm    AC, impedance of pd_in (fit within 1.8%)
cin       157 fF       AC, pd_in less the 1 pF photodiode
cgd       13.1 fF      AC, pd_in against the pre_out gain; Miller 180 fF
p1        -12.71       DC sweep, pre_out against the gate (fit within 0.04 mV)
p3        564 V^-2     DC sweep, the main compression term
go        0.352 mS     AC, pre_out over the gate (fit within 1.9%)
cpre      75 fF        AC, pre_out over the gate, less cgd
c1        0.940 pF     kit MIM model, size from the extracted fe_core
r1        53.8 kohm    AC, eq_out over pre_out at code 14 (fit within 5.4%)
r2        3.31 kohm    AC, eq_out over pre_out
ceq       901 fF       AC, eq_out over pre_out
rf        71.9 kohm    AC, ref over eq_out (fit within 2.6%)
cf        20.1 pF      kit MIM model, size from the ref_filter netlist
cx        438 fF       AC, ref over eq_out
a0        14.93        DC sweep, latch input over eq_out - ref
vlim      0.943 V      DC sweep, latch input over eq_out - ref
fz        11.7 MHz     AC, latch input over eq_out - ref (fit within 0.1%)
fp1       21.5 MHz     AC, latch input over eq_out - ref
fp2       120 MHz      AC, latch input over eq_out - ref
fp3       153 MHz      AC, latch input over eq_out - ref
fz2       -1.11 GHz    AC, latch input over eq_out - ref
========= ============ =====================================================

8.3 Agreement
-------------

At tt the model's eye at 0.2 uA is 91.51% against 93.23% on the transistors,
1.71 points apart (model_agreement, at most 5). At 1 uA the two are 87.87 and
90.97%. The post-amplifier appears in the model with its zero at 11.7 MHz and
poles at 21.5, 120 and 153 MHz (model bench log of the same run). The
transistors' run has the latch clocked, so their figure holds the latch's
kickback, which the model leaves out. The model bench was also run once at
the other corners outside the sign-off, on the design before the
post-amplifier's zero moved to 11.7 MHz (signoff sim, fe_core extracted,
codes of the 27 C trim held), with the results below. They have not been run
again on this design.

======== ======= =========== =========== =========== =========== ===========
                 transistors model       error       transistors model
Corner   eq code 0.2 uA, %   0.2 uA, %   points      1 uA, %     1 uA, %
======== ======= =========== =========== =========== =========== ===========
tt       15      93.59       94.29       0.70        89.98       90.45
ss_cold  12      91.65       93.21       1.56        82.58       82.25
ss_hot   12      93.57       95.20       1.64        91.32       92.90
ff_hot   20      96.94       97.56       0.63        97.15       97.56
======== ======= =========== =========== =========== =========== ===========

The figure below shows the latch input of both around the isolated pulses,
from the model bench of the sign-off run.

.. image:: model_tt.png

8.4 Long records
----------------

make records runs the model's long records once at tt (signoff sim with
signoff/records/records.toml, outside the sign-off). It trims the macro,
extracts the model with a DC sweep to 3.2 uA, and keeps the trim's codes
(eq 15, slice 61) and the clock phase of section 3 for every record. The
figures below are from one such run on the design before the
post-amplifier's zero moved to 11.7 MHz, not run again since, and come from
the model, with its parameters extracted from the macro with fe_core
extracted.

The eye over the photocurrent, with one trim, is listed below.

=================== ===== ===== ===== ===== ===== ===== ===== ===== =====
Peak current, uA    0.1   0.15  0.2   0.3   0.5   0.7   1.0   1.4   2.0
Eye, %              94.1  94.2  94.1  93.9  93.3  92.2  89.9  86.0  77.5
=================== ===== ===== ===== ===== ===== ===== ===== ===== =====

The eye at 0.2 uA over the 32 equalizer codes follows. Each code's equalizer
is fitted from an AC run of the macro at that code, and every other parameter
is the trimmed one's.

====== ===== ===== ===== ===== ===== ===== ===== =====
Codes  0     1     2     3     4     5     6     7
Eye, % 23.1  30.6  37.6  44.2  50.3  55.8  61.1  65.9
Codes  8     9     10    11    12    13    14    15
Eye, % 70.0  74.1  78.0  81.6  85.0  88.1  91.0  93.8
Codes  16    17    18    19    20    21    22    23
Eye, % 95.7  95.8  95.0  94.3  93.2  91.2  89.2  87.3
Codes  24    25    26    27    28    29    30    31
Eye, % 85.4  83.6  82.0  80.4  78.8  77.3  75.9  74.5
====== ===== ===== ===== ===== ===== ===== ===== =====

The trim's flatness criterion takes code 15, which is 2 points short of the
model's best eye at codes 16 and 17. Both lie well above the 70% of the
specification.

The long run sends 64 periods of PRBS7 (8128 bits) at 0.2 uA with input
noise from two seeded trrandom sources, a white current of 0.760 pA/rtHz and
a voltage through 10 fF whose current rises with f^2 to 1.85 pA/rtHz at
100 MHz. Together they match the .noise input density of the trimmed macro
within 12.4% from 1 to 100 MHz. The noise at the latch input is 2.80 mV rms
at the sampling instants, the same as the .noise density at the latch input
integrated to 500 MHz in the function bench at tt on that design (2.80 mV).
The least margin from the latch's trip point at the clock edge is 9.12 times
that, and no bit of the 8128 is wrong. The noise_margin row on that design
(7.98 at tt) was smaller, because it was the worst over the latch's 1 ns
aperture and included the latch's own noise.

9. Sequencer logic
==================

rtl/wake_seq.sv is the sequencer of section 4.3: a clock gate, a two-stage
reset synchroniser released from pd and bias_ok, a 7-bit saturating counter
and registered outputs. In ngspice it runs in d_cosim through Icarus, and each
output drives the analog blocks through a kit buffer. For the OpenROAD flow
the clock gate is the platform's integrated clock-gating cell
(sky130_fd_sc_hd__dlclkp_1), selected by a define that the simulations
never set.

The self-checking testbench runs the sequencer against a reference count, a
bias model whose bias_ok rises 40 to 250 ns after pd falls (seeded draws),
and a latch model that must see its first decision within 2 us of release.
It covers pd released and raised at eight phases of the clock, bias_ok
rising at each of them, pd pulses of 2, 7 and 15 ns, bias_ok falling while
awake, the clock stopped high and low while awake and asleep, and saturation
without wrap. Any wrong or unknown output is a failure. The reset test in
Icarus holds pd low from time zero with bias_ok rising late, and fails on
any unknown output.

flow/run_flow.sh takes wake_seq through the stock ORFS flow on sky130hd at
50 MHz, with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty, a 5%
derate, and the platform's KLayout DRC. The logic_flow bench of the sign-off
run gave the figures below.

================== ========= ========= =====================================
Figure             slow      fast      Note
================== ========= ========= =====================================
setup slack, ns    4.12      4.75      pd's 5 ns bound into the clock gate
hold slack, ns     0.665     0.162     after a 0.1 ns repair margin
route violations   0                   detailed route, antenna and DRC
================== ========= ========= =====================================

The ORFS DRC deck checks metal layers and the grid only, and the kit's Magic
DRC is not run on the logic.

10. Layout
==========

fe_core is drawn by one Magic Tcl script (layout/fe_core.tcl, make layout)
and takes 17,821 um2. M1 and the replica's M1 are 14 unit fingers of 6 um
with dummies, in common centroid, and the PMOS loads are interleaved. The two
Rr are nested U resistors between dummies, and the two equalizers sit side by
side with C1 as MIM. The replica's segments are drawn at half the main ones'
width and C1R at half the area. The sign-off of signoff/fe_core.toml finds no
DRC error in KLayout's deck or Magic's, an LVS match, and core_trim_coverage
of 53.5 (tt), 47.1 (ss_cold), 45.0 (ss_hot), 40.6 (ff_hot) and 50.2%
(ff_hot_rc_high) on the extracted core, against at least 30. The extracted core's input time constant is 3.3% longer
than the schematic's.

.. image:: fe_core_layout.png

11. Not met
===========

Every row that is not met is listed in signoff/pending with its best figure
and reason, and CI prints that list after each run. One row of the project's
own is not met: the post-amplifier's input noise is 4.59 nV/rtHz at
ff_hot_rc_high and 4.28 at ss_hot against the plan's 4 nV/rtHz (postamp
bench, schematic) after three recorded attempts. No row of the specification
depends on it, and the macro's noise row is met at every corner. The stretch
row of 4 nA rms gates nothing.

The StrongARM's reset still kicks the latch input, and part of that kick is
left at the next rising edge (up to 3.6 mV at ss_hot, depending on the
previous decision). The noise margin is read on the clocked wave at the edge,
so the kick is inside that figure, but the cut of its path changes the
latch's topology and is listed as kick_cut.

The macro does not yet reject supply ripple: 10 mV pp on vdd reaches the
latch input amplified (0.47 V/V at 1 MHz to 5.7 V/V at 25 MHz at tt, measured
before the post-amplifier's zero moved) and closes the 0.2 uA eye. Its rows
(supply_rejection and function_ripple) are not built yet and stand in
signoff/pending, as does the layout of every block but fe_core. At the two
cold crossings that the locked corners leave out, ff at 1.7 V and ss at
1.9 V, the held-code noise margin was 6.43 and 6.46 on the design before the
post-amplifier's zero moved. They have not been run again on this design.

The antenna rules of the drawn core are not run by the sign-off. The channel
model is compared with the transistors at tt only, as the specification asks,
and its long records were run once at tt on the design before the
post-amplifier's zero moved, and are not repeated in CI.
