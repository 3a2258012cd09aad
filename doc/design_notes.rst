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
postamp poles, and a one-pole fit of 1/|Z|^2 against f^2 gave a negative
intercept at tt. The pole is now taken from the local slope of the
response at the band centre.
