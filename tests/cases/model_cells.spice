* cells for the model's netlist reading
.subckt fe_core vdd vss pd_in eq_out
X3 eq_rep rep_pre sky130_fd_pr__cap_mim_m3_1 l=21.53 w=21.53
X100 eq_out pre_out sky130_fd_pr__cap_mim_m3_1 l=10.77 w=21.53
X101 pre_out eq_out sky130_fd_pr__res_high_po w=1 l=69.7
.ends fe_core

.subckt ref_filter vss eq_rep ref settle
XCF1 ref vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCF2 vss ref sky130_fd_pr__cap_mim_m3_1 W=50 L=40 MF=2 m=1
.ends ref_filter

.subckt broken vss a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=50
.ends broken
