* ============================================================================
* teloq_rx.spice               TELOQ receiver macro, blocks connected
* ============================================================================

.subckt teloq_rx vdd vss pd_in clk pd eq4 eq3 eq2 eq1 eq0
+ slice7 slice6 slice5 slice4 slice3 slice2 slice1 slice0 dout ready test test_p test_n

* ----------------------------------------------------------------------------
* Bias and wake-up
* ----------------------------------------------------------------------------
xbias   vdd vss pd fast vb_in vbp vbn bias_ok bias
xclkin  pd clk vss vss vdd vdd clk_on sky130_fd_sc_hd__and2b_1
xwake   vdd vss clk_on pd bias_ok fast settle lat_en ready wake_logic

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xfe     vdd vss pd_in rep_in vb_in vbp pd eq4 eq3 eq2 eq1 eq0 eq_out eq_rep fe_core
xdac    vdd vss slice7 slice6 slice5 slice4 slice3 slice2 slice1 slice0 vbn vbp rep_in
+       slice_dac
xref    vss eq_rep ref settle ref_filter
xpost   vdd vss eq_out ref lat_p lat_n vbp postamp
xlatch  vdd vss lat_p lat_n clk_on lat_en dout latch
xtest   vdd vss lat_p lat_n test vbp test_p test_n test_out

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* estimates for routes between blocks, 0.1 fF/um of minimum metal 2
cw_pd_in   pd_in   vss 30f
cw_vb_in   vb_in   vss 40f
cw_rep_in  rep_in  vss 40f
cw_eq_out  eq_out  vss 30f
cw_eq_rep  eq_rep  vss 30f
cw_ref     ref     vss 30f
cw_lat_p   lat_p   vss 20f
cw_lat_n   lat_n   vss 20f
cw_vbp     vbp     vss 200f
cw_vbn     vbn     vss 100f
cw_clk_on  clk_on  vss 40f
.ends teloq_rx
