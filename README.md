# TELOQ

TELOQ is a 50 Mb/s NRZ optical receiver front end, a hard macro on SKY130
(sky130_fd_pr devices, 1.8 V core). It takes the current of a 1 pF photodiode
and gives a bit retimed on the system clock. The photocurrent integrates on
the gate of a common-source preamplifier, a trimmed lead equalizer cancels
the input pole, and a dark half-scale replica gives the slicing reference
through a heavy low-pass. A PMOS-input post-amplifier, whose second stage
has a zero on the equalizer pole, drives a StrongARM latch, and a
beta-multiplier bias and a small sequencer bring the macro up after
power-down. The front-end core is drawn in Magic and simulated from its
extraction.

```
 pd_in (photodiode cathode)
   |  Rr                eq[4:0]
   +--/\/\--vb_in   +-----------+                          +----------+         +-----------+
   |                | preamp    |--pre_out--[equalizer]--->|          |  lat_p  | StrongARM |--dout
   +----------------| M1 + load |                  eq_out  | postamp  |-------->| + SR      |
                    +-----------+                          |          |  lat_n  |           |
 rep_in  Rr                                                |          |-------->|           |
   +--/\/\--vb_in   +-----------+                          |          |         +-----^-----+
   |                | replica   |--rep_pre--[equalizer]--[ref_filter]-->ref      clk_on |
   +--[slice_dac]   | half size |               eq_rep                          [wake_seq]--ready
      slice[7:0]    +-----------+   [bias: beta multiplier, start-up, bias_ok] <-- pd
```

## Pins

The macro's pins are listed below. Every digital input is a 1.8 V CMOS level.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| pd_in | analog in | photodiode cathode, anode on vss |
| clk | in | 50 MHz clock; the latch decides on its rising edge, 19.4 ns after the light's bit edge |
| pd | in | power-down, active high |
| eq[4:0] | in | equalizer code, static |
| slice[7:0] | in | slicing DAC code, offset binary with zero at 48 |
| dout | out | retimed bit, 1 for light |
| ready | out | high once the wake-up sequence has ended |
| test | in | test mode, active high; low in mission mode |
| test_p, test_n | analog out | latch input through a buffer in test mode (10 pF tester load); held at vss in mission mode |

A part is trimmed once, on the tester, at 1.8 V and 27 C through these pins
alone, and its eq and slice codes are then held over the whole range. Every
bench of the sign-off does the same: it trims at 1.8 V and 27 C on the
corner's process and then runs at the corner's supply and temperature with
the codes held.

## Results

The table below lists the main figures from one whole sign-off run of
`.ci/run` in a clean clone, at the five corners of the specification's lock,
with the front-end core extracted (capacitance) and every other block as its
schematic. Each part is trimmed through its pins at 1.8 V and 27 C and its
codes are held at the corner; the clock rises 19.4 ns after the light's bit
edge. Noise figures are estimates from .noise.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| Effective input noise (estimate from .noise) | 6 nA rms | 4.43 | 5.29 at ff_hot | all corners |
| Eye at 0.2 uA, codes held | 70% | 93.4% | 93.4% at tt | all corners |
| Eye at 1 uA, codes held | 50% | 90.8% | 87.4% at ss_cold | all corners |
| Trim range, shortest and longest zero | 70%, 130% | 45.5%, 158% | 53.8% at ss_hot, 137% at ff_hot | all corners |
| Largest trim step | 5% | 3.94% | 4.87% at ff_hot_rc_high | all corners |
| Bit errors, PRBS7 at 0.2 and 1 uA, codes held | 0 | 0 | 0, and 0 in ten mismatch seeds | all corners |
| Window between 0.2 and 1 uA, codes held | 40% | 87.1% | 76.0% at ss_cold | all corners |
| Worst bit over the latch-input noise (estimate), from the latch's trip point | 7 sigma | 12.03 | 8.03 at ff_hot, 10.87 in ten mismatch seeds | all corners |
| Clock phase to the nearer end of the error-free phases | 2 ns | 2.9 ns | 2.4 ns at ff_hot | all corners |
| Wake-up to correct bits | 2 us | 1.73 us | 1.83 us at ss_hot | all corners |
| Power at tt | 2 mW | 1.86 mW | | tt |
| Power-down current at 85 C | 2 uA | 0.022 uA | 0.11 uA at ff_hot | all corners |
| Bias start-up | 500 ns | 214 ns | 236 ns at ff_hot_rc_high | all corners |
| Bias loop gain | 0.9 | 0.59 | 0.62 at ff_hot | all corners |
| Phase margin of the vb_in and DAC loops | 45 deg | 65.8 | 62.6 at ff_hot | all corners |
| Test output bandwidth with 10 pF, isolation in mission mode | 100 MHz, 60 dB | 240 MHz, 80.9 dB | 179 MHz, 76.8 dB at ss_hot | all corners |
| Trim coverage of the drawn core | 30% | 53.5% | 40.6% at ff_hot | all corners |
| Model eye against the transistors, 0.2 uA | 5 points | 1.71 points | | tt |
| Sequencer setup and hold slack, routed, 5% derate | 0 ns | 4.12 ns, 0.157 ns | hold 0.157 ns at the fast Liberty | slow and fast |
| Route and DRC violations of the sequencer | 0 | 0 | | routed |

The drawn core has no DRC error and matches its schematic, and every planted
fault is caught. The model row compares the Verilog-A channel model, with its
parameters extracted from block runs, against the transistors. A project row
of the post-amplifier's noise is not met and stands in `signoff/pending`
with its best figure and reason, together with the supply-rejection rows, the
layout of the other blocks and the cut of the latch's kick at the next clock
edge, which are not built yet. The macro does not yet reject ripple on vdd
(datasheet section 11). The datasheet (`doc/datasheet.rst`) has every figure
with the bench that made it. The whole run took 38.6 minutes on eight cores
of this machine, over the 30 minutes aimed at (design notes 8.5).

## Use

On a fresh machine, from the repository root:

```
make receive        # trims the macro and receives PRBS7 at the typical corner
make check          # builds netlists, the logic model and the core's GDS, then runs the tests
make layout         # draws fe_core in Magic: build/layout/fe_core.gds
make model          # compiles the channel model to build/model/teloq_channel.osdi
make flow           # wake_seq through the OpenROAD flow, with slack and violations
make crossings      # block benches at the crossings of the ranges, held-code function at two
make records        # the channel model's long records at the typical corner
make plots          # datasheet figures from the last sign-off run (needs matplotlib)
```

`make receive` runs the function bench at the typical corner and prints the
trim codes, the bit errors at 0.2 and 1 uA, the worst bit against the noise
at the latch input and the range of clock phases that decide every bit.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), together with ngspice 45, OpenVAF, xschem, Icarus Verilog,
Magic, Netgen, KLayout, OpenROAD and Yosys, OpenROAD-flow-scripts under
`$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. `.ci/run` builds everything from source, runs
`make check` and then `signoff run` on every configuration in `signoff/`.
Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | the macro netlist and the sequencer's co-simulation wrappers |
| benches/ | ngspice decks and the scripts of command benches |
| trim/ | production trim and the measurements (Python) |
| model/ | the Verilog-A channel model and its parameter extraction |
| rtl/, tb/ | the sequencer and its Icarus testbenches |
| flow/ | the OpenROAD flow of the sequencer and its report reader |
| layout/ | the Magic Tcl script that draws fe_core |
| signoff/ | sign-off configurations, locked limits, the pending list, the crossing corners (signoff/crossings/) and the model's long records (signoff/records/), neither a sign-off |
| tests/ | pytest of the trim, model, flow and measurement code, inputs it writes (tests/cases/), and the planted faults (tests/faults/) |
| doc/ | datasheet, design review table and design notes |
