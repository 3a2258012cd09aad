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
the preamplifier and equalizer, held dark and filtered to about 110 kHz,
gives the slicing reference, and a current DAC into the replica's input sets
the threshold. A two-stage PMOS-input post-amplifier drives a StrongARM latch
that retimes the bit on the rising clock edge.

A beta-multiplier bias with start-up feeds every block, and a sequencer on
the clock releases the blocks in order after power-down. The sequencer is
synthesisable SystemVerilog and runs in ngspice through d_cosim.

All figures in this datasheet are from schematic simulations with junction
areas and estimated wire loads; no block is drawn yet. Noise figures are
estimates from .noise.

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
=========== ========= ===================================================

3. Operation
============

3.1 Signal path
---------------

M1 (nfet_01v8_lvt, W 48 um, L 0.35 um) runs at about 450 uA and gm/Id near
12.5, set by vb_in from a regulated copy at the same current density in the
bias block. Its load is a PMOS current source of 100 uA in parallel with a
3.2 kohm resistor to vdd, which sets the gain near 12. The equalizer is R1
(26.5 kohm plus 0 to 31 LSB of 1.97 kohm) in parallel with 0.94 pF from the
preamplifier output to eq_out, and 3.4 kohm from eq_out to vss, so the
equalized transimpedance is about 30 kohm. The replica has half of M1 and of
its load, the same equalizer, and a 6.2 kohm gain resistor that puts its
output at the main one's dark level.

The reference filter is 65 kohm and 20 pF of MIM; a switch across the
resistor closes while settle is high. The post-amplifier takes eq_out and ref
on 700 um PMOS pairs, with a gain of 21 to 48 over the corners.

3.2 Production trim
-------------------

The trim runs on every part, in the order below, and every bench that needs
codes runs it again in its own run.

1. One ngspice session takes the AC transimpedance to the latch input for all
   32 equalizer codes. Each response is divided by the roll-off that the codes
   share, a single pole fitted from the slope from 15 to 25 MHz, and the code
   with the least ripple from 100 kHz to 5 MHz is kept.
2. One transient of PRBS7 at 0.2 and 1 uA confirms that the eye at 0.2 uA is
   open, picks the sampling delay after the bit start at which both eyes stay
   open over the latch's 1 ns aperture, and places the threshold current
   midway between the lowest one at 0.2 uA and the highest zero at 1 uA.
3. Operating points with that current as DC light search the slicing code at
   which the latch input crosses zero. A search that ends on code 0 or 255,
   or whose crossing lies outside its window, fails.

3.3 Power-down and wake-up
--------------------------

With pd high the bias lines are pulled to their rails, M1 and the PMOS loads
are off, switches open the gain resistors' path through the equalizers, and
the sequencer's clock stops at its own gate. Release of pd starts the bias;
bias_ok rises once the reference current passes half its final value, and
the sequencer counts from there through a two-stage synchroniser.

====== ================================ =====================================
Count  Action                           Reason
====== ================================ =====================================
0      fast-charge leg on, settle high  reset state, also after a supply ramp
32     fast-charge leg off              vb_in and both gates have settled
52     settle low                       ref has taken up the leg's step
54     latch clock and ready on         first decision
====== ================================ =====================================

Counts are clock cycles after bias_ok rises, including the two synchroniser
stages.

4. Characteristics
==================

The table below gives each row of the specification with the figure at each
corner, from the sign-off run of CI on the schematic. Corners are tt (1.8 V,
27 C), ss_cold (1.7 V, -20 C, resistors and capacitors high), ss_hot (1.7 V,
85 C, high) and ff_hot (1.9 V, 85 C, low). At ss_cold and ss_hot the bits at
0.2 uA are still wrong at the end of the wake run, and the run's length is
printed as a lower bound. At ss_cold the noise bench's starting operating
point fell back to a supply ramp in this run and gave no figure; an earlier
run of the same circuit but for the power-down switches gave 3.86 nA. The
pending list gives the reasons.

================ ============ ======== ======== ======== ======== ===========
Row              Limit        tt       ss_cold  ss_hot   ff_hot   Bench
================ ============ ======== ======== ======== ======== ===========
noise            6 nA rms max 4.44     --       4.76     7.03     noise
eye_sensitivity  70% min      89.7     84.7     82.5     94.1     trim
eye_overload     50% min      85.3     76.3     77.9     94.2     trim
trim_low         70% max      55.6     63.5     65.5     48.4     trim_range
trim_high        130% min     158.1    180.8    182.4    136.4    trim_range
trim_step        5% max       3.58     4.33     4.07     3.03     trim_range
function         0 bits       0        33       65       0        function
wake             2 us max     1.27     >3.4     >3.4     1.23     wake
power            2 mW max     1.78                                supply
power_down       2 uA max     0.019    0.005    0.005    0.102    supply, 85 C
bias_start       500 ns max   215      201      149      174      startup
bias_ramp        1 min        1        1        1        1        startup
bias_loop        0.9 max      0.59     0.56     0.58     0.62     bias_loop
================ ============ ======== ======== ======== ======== ===========

With ten mismatch samples at tt, eight trimmed parts receive both amplitudes
with no bit error; two stop in the trim (function_mismatch). With five
samples the wake-up takes 1.13 to 1.31 us for four seeds, and seed 2 stops in
the trim for the same reason. The sequencer's own testbench finds
no failure and no unknown output after reset (logic_bench, logic_reset).

The trim codes and the sampling delay from the same run are listed below.

========= ======= ========= ============ ============== ============
Corner    eq code slice code delay, ns   threshold, nA  Zt, kohm
========= ======= ========= ============ ============== ============
tt        13      64        21.25        157            935
ss_cold   9       72        21.50        187            1157
ss_hot    8       69        21.50        205            989
ff_hot    18      56        21.25        126            156
========= ======= ========= ============ ============== ============

Zt is the low-frequency transimpedance from the photodiode to the latch
input. The figures below show the eye at the latch input at tt and the
transimpedance of all 32 equalizer codes, drawn by doc/plots.py from the
function and trim benches of the same sign-off run at tt (schematic).

.. image:: eye_tt.png

.. image:: trim_ac_tt.png

5. Noise
========

The effective input noise current is computed from the .noise input density
at the latch input with the Personick integrals for a rectangular NRZ input
and a raised-cosine output (I2 0.562, I3 0.0868), fitting white, f and f^2
terms over the band up to the bit rate. It is an estimate: ngspice has no
periodic noise analysis, and the clocked latch is silent in .noise. At tt
the shares of the mean square are Rr 58%, M1 16%, R2 9%, the vb_in reference
device 4%, and the postamp pair 3% (noise bench log). At ff_hot the noise of
the bias core reaches the input through the vb_in loop and adds about 5 nA.

6. Not yet met or not yet built
===============================

Every row that is not met and every part that is not built yet is listed in
signoff/pending with its reason. In short, the function and wake rows fail at
ss_cold and ss_hot because the tail after a run of ones at 1 uA reaches the
ones at 0.2 uA, the noise row fails at ff_hot, two of ten mismatch samples
stop in the trim on a carry step of the slicing DAC, and the drawn core, the
model, the logic flow and the planted faults are still to come.
