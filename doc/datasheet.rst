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

CHARACTERISTICS

5. Noise
========

NOISE_SECTION

6. Not yet met or not yet built
===============================

PENDING_SECTION
