* ============================================================================
* startup.sp                   bias start-up after power-down and ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Macro loads on the bias lines
* ----------------------------------------------------------------------------

* 40 PMOS sources on vbp, 10 NMOS sinks on vbn, both input gates on vb_in
.subckt bias_loads vbp vbn vb_in vdd_load load_p load_n vss
xlp1 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp2 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp3 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp4 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp5 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp6 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp7 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp8 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp9 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp10 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp11 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp12 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp13 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp14 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp15 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp16 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp17 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp18 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp19 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp20 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp21 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp22 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp23 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp24 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp25 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp26 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp27 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp28 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp29 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp30 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp31 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp32 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp33 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp34 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp35 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp36 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp37 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp38 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp39 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlp40 load_p vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xln1 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln4 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln5 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln6 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln7 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln8 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln9 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln10 load_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvbp vbp vss 0.2p
cvbn vbn vss 0.1p
rgate_main vb_in gate_main 40k
cgate_main gate_main vss 1.4p
rgate_rep vb_in gate_rep 40k
cgate_rep gate_rep vss 1.4p
.ends bias_loads

* ----------------------------------------------------------------------------
* Release from power-down
* ----------------------------------------------------------------------------

vdd_a vdd_a 0 {vdd}
vload_a vdd_load_a 0 {vdd}
vdrain_p_a load_p_a 0 0.8
vdrain_n_a load_n_a 0 0.8
vpd_a pd_src_a 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpd_a pd_src_a pd_a 1k
vfast_a fast_src_a 0 pwl(0 {vdd} 1.9u {vdd} 1.9001u 0)
rfast_a fast_src_a fast_a 1k
xdut_a vdd_a 0 pd_a fast_a vb_in_a vbp_a vbn_a bias_ok_a bias
xload_a vbp_a vbn_a vb_in_a vdd_load_a load_p_a load_n_a 0 bias_loads

* ----------------------------------------------------------------------------
* Slow supply ramp with pd low
* ----------------------------------------------------------------------------

* fast follows the supply, as the sequencer holds it high in reset
vdd_b vdd_b 0 pwl(0 0 20u {vdd})
vload_b vdd_load_b 0 pwl(0 0 20u {vdd})
vdrain_p_b load_p_b 0 0.8
vdrain_n_b load_n_b 0 0.8
vpd_b pd_src_b 0 0
rpd_b pd_src_b pd_b 1k
vfast_b fast_src_b 0 pwl(0 0 20u {vdd})
rfast_b fast_src_b fast_b 1k
xdut_b vdd_b 0 pd_b fast_b vb_in_b vbp_b vbn_b bias_ok_b bias
xload_b vbp_b vbn_b vb_in_b vdd_load_b load_p_b load_n_b 0 bias_loads

.control
save v(vdd_a) v(pd_a) v(bias_ok_a) v(vb_in_a) v(xload_a.gate_main)
+ v(xload_a.gate_rep) i(vdd_a) i(vdrain_p_a) i(vdrain_p_b)
tran 0.5n 24u 0 2n

* pd crossing at the pin
meas tran supply find v(vdd_a) at=0.5u > /dev/null
let half = supply / 2
meas tran t_pd when v(pd_a)=half fall=1 > /dev/null

* reference current as the vbp loads see it
let iref_a = i(vdrain_p_a)
meas tran iref_final find iref_a at=3.8u > /dev/null
let ierr = abs(iref_a / iref_final - 1)
meas tran t_ref when ierr=0.05 cross=last > /dev/null
let settle_ns = (t_ref - t_pd) * 1e9

meas tran t_ok when v(bias_ok_a)=half rise=1 > /dev/null
let bias_ok_ns = (t_ok - t_pd) * 1e9

* vb_in and both gates against their settled levels
meas tran vb_final find v(vb_in_a) at=3.8u > /dev/null
meas tran main_final find v(xload_a.gate_main) at=3.8u > /dev/null
meas tran rep_final find v(xload_a.gate_rep) at=3.8u > /dev/null
let err_vb = abs(v(vb_in_a) - vb_final)
let err_main = abs(v(xload_a.gate_main) - main_final)
let err_rep = abs(v(xload_a.gate_rep) - rep_final)
let verr = max(max(err_vb, err_main), err_rep)
meas tran t_vb when verr=5m cross=last > /dev/null
let vb_in_settle_ns = (t_vb - t_pd) * 1e9

* fast falls at 1.9 us
meas tran vb_before find v(vb_in_a) at=1.9u > /dev/null
let vb_in_step_mv = (vb_final - vb_before) * 1e3

* supply current, running and in power-down
meas tran i_run avg i(vdd_a) from=3.3u to=3.8u > /dev/null
meas tran i_off avg i(vdd_a) from=0.5u to=0.95u > /dev/null
let bias_ua = -i_run * 1e6
let pd_na = -i_off * 1e9

* ramp counts as started at half the released current
meas tran iref_ramp find i(vdrain_p_b) at=23.5u > /dev/null
let ramp_started = iref_ramp gt 0.5 * iref_final

echo "settle_ns = $&settle_ns"
echo "ramp_started = $&ramp_started"
echo "bias_ok_ns = $&bias_ok_ns"
echo "vb_in_settle_ns = $&vb_in_settle_ns"
echo "vb_in_step_mv = $&vb_in_step_mv"
echo "bias_ua = $&bias_ua"
echo "pd_na = $&pd_na"
.endc

.end
