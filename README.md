# TELOQ

TELOQ is a 50 Mb/s NRZ optical receiver front end, a hard macro on SKY130
(sky130_fd_pr devices, 1.8 V core). It takes the current of a 1 pF photodiode
and gives a bit retimed on the system clock. The photocurrent integrates on
the gate of a common-source preamplifier, a trimmed lead equalizer cancels
the input pole, and a dark half-scale replica gives the slicing reference
through a heavy low-pass. A PMOS-input post-amplifier drives a StrongARM
latch, and a beta-multiplier bias and a small sequencer bring the macro up
after power-down.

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

## Results

The table below lists the main figures of the first cut, all from the
schematic (no block is drawn yet), from the sign-off run of `.ci/run` at the
four corners of the specification. Noise figures are estimates from .noise.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| Effective input noise (estimate from .noise) | 6 nA rms | 4.44 | 7.03 at ff_hot | tt, ss_hot |
| Eye at 0.2 uA after trim | 70% | 89.7% | 82.5% at ss_hot | all corners |
| Eye at 1 uA after trim | 50% | 85.3% | 76.3% at ss_cold | all corners |
| Trim range, shortest and longest zero | 70%, 130% | 55.6%, 158% | 65.5% at ss_hot, 136% at ff_hot | all corners |
| Largest trim step | 5% | 3.6% | 4.33% at ss_cold | all corners |
| Bit errors, PRBS7 at 0.2 and 1 uA | 0 | 0 | 65 at ss_hot | tt, ff_hot |
| Wake-up to correct bits | 2 us | 1.27 us | over 3.4 us at ss_cold, ss_hot | tt, ff_hot |
| Power at tt | 2 mW | 1.78 mW | | tt |
| Power-down current at 85 C | 2 uA | 0.019 uA | 0.10 uA at ff_hot | all corners |
| Bias start-up | 500 ns | 215 ns | 215 ns at tt | all corners |
| Bias loop gain | 0.9 | 0.59 | 0.62 at ff_hot | all corners |

Rows that are not met, and parts that are not built yet, stand in
`signoff/pending` with their reason. The datasheet (`doc/datasheet.rst`) has
every figure with the bench that made it.

## Use

On a fresh machine, from the repository root:

```
make receive        # trims the macro and receives PRBS7 at the typical corner
make check          # builds netlists and the logic model, then runs the tests
```

`make receive` runs the function bench at the typical corner and prints the
trim codes, the bit errors at 0.2 and 1 uA and the margin at the latch input.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`), together with ngspice 45, xschem, Icarus Verilog and the
SKY130 kit under `$PDK_ROOT`. `.ci/run` builds everything from source, runs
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
| rtl/, tb/ | the sequencer and its Icarus testbenches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest of the trim and measurement code |
| doc/ | datasheet, design review table and design notes |
