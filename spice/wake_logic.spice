* ============================================================================
* wake_logic.spice             wake_seq in d_cosim with kit output buffers
* ============================================================================

.subckt wake_logic vdd vss clk pd bias_ok fast settle lat_en ready

* Input bridges
* The fixed 0.9 V threshold is within 50 mV of mid supply at every corner.
* in_low and in_high are equal so that an edge never reads as unknown, which
* Icarus would take as a second clk edge.
.model wake_logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
ain [%vd(clk vss) %vd(pd vss) %vd(bias_ok vss)] [clk_d pd_d bias_ok_d] wake_logic_in

* Sequencer in Icarus
* signoff replaces $ROOT with the project's root in every deck it runs.
.model wake_logic_rtl d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/logic/wake_seq.vvp"]
aseq [clk_d pd_d bias_ok_d] [fast_d settle_d lat_en_d ready_d] wake_logic_rtl

* Output bridges
* The bridge gives 0 to 1 V, scaled by the local supply so that the buffer
* inputs sit at the rails through a supply ramp as well.
.model wake_logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
aout [fast_d settle_d lat_en_d ready_d] [fast_u settle_u lat_en_u ready_u] wake_logic_out
bfast   fast_in   vss v = v(vdd, vss) * v(fast_u)
bsettle settle_in vss v = v(vdd, vss) * v(settle_u)
blat_en lat_en_in vss v = v(vdd, vss) * v(lat_en_u)
bready  ready_in  vss v = v(vdd, vss) * v(ready_u)

* Output buffers
xfast   fast_in   vss vss vdd vdd fast   sky130_fd_sc_hd__buf_2
xsettle settle_in vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
xlat_en lat_en_in vss vss vdd vdd lat_en sky130_fd_sc_hd__buf_2
xready  ready_in  vss vss vdd vdd ready  sky130_fd_sc_hd__buf_2

* Estimated wire loads
cfast   fast   vss 20f
csettle settle vss 20f
clat_en lat_en vss 20f
cready  ready  vss 20f

.ends wake_logic
