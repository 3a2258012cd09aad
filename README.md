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
schematic (no block is drawn yet), from the sign-off run of CI at the four
corners named in the specification. Noise figures are estimates from .noise.

RESULTS_TABLE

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
