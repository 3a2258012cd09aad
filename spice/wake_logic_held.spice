* ============================================================================
* wake_logic_held.spice        sequencer held after wake-up, small signal
* ============================================================================

* Operating points, AC and noise take the sequencer in its final state,
* because Icarus cannot run inside them. The kit buffers stay, inputs tied.
.subckt wake_logic vdd vss clk pd bias_ok fast settle lat_en ready
xfast   vss vss vss vdd vdd fast   sky130_fd_sc_hd__buf_2
xsettle vss vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
xlat_en vdd vss vss vdd vdd lat_en sky130_fd_sc_hd__buf_2
xready  vdd vss vss vdd vdd ready  sky130_fd_sc_hd__buf_2

* Estimated wire loads
cfast   fast   vss 20f
csettle settle vss 20f
clat_en lat_en vss 20f
cready  ready  vss 20f
.ends wake_logic
