* ============================================================================
* bias_loop.sp                 positive loop gain of the bias core
* ============================================================================

* The loop is opened for AC only: a 1 F capacitor holds vbp at AC ground and
* leaves every DC level in place. A test current into vbn then sees z_open,
* and z_closed with the loop intact, so T = 1 - z_open / z_closed.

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
* Intact loop
* ----------------------------------------------------------------------------

vdd_a vdd_a 0 {vdd}
vdrain_p_a load_p_a 0 0.8
vdrain_n_a load_n_a 0 0.8
vpd_a pd_a 0 0
vfast_a fast_a 0 0
xdut_a vdd_a 0 pd_a fast_a vb_in_a vbp_a vbn_a ok_a bias
xload_a vbp_a vbn_a vb_in_a vdd_a load_p_a load_n_a 0 bias_loads
iprobe_a 0 vbn_a dc 0 ac 1

* ----------------------------------------------------------------------------
* Loop opened at vbp for AC only
* ----------------------------------------------------------------------------

vdd_b vdd_b 0 {vdd}
vdrain_p_b load_p_b 0 0.8
vdrain_n_b load_n_b 0 0.8
vpd_b pd_b 0 0
vfast_b fast_b 0 0
xdut_b vdd_b 0 pd_b fast_b vb_in_b vbp_b vbn_b ok_b bias
xload_b vbp_b vbn_b vb_in_b vdd_b load_p_b load_n_b 0 bias_loads
iprobe_b 0 vbn_b dc 0 ac 1
chold vbp_b vdd_b 1

.nodeset v(vbp_a)={vdd-1.15} v(vbn_a)=0.78 v(vb_in_a)=0.67
+ v(vbp_b)={vdd-1.15} v(vbn_b)=0.78 v(vb_in_b)=0.67

.control
op
let iref_a = i(vdrain_p_a)
let iref_b = i(vdrain_p_b)

* both copies must sit at the running point, not the zero-current state
if (iref_a < 100u) or (iref_b < 100u)
  echo "bias_loop: the reference did not start"
  quit 1
end

ac lin 1 1k 1k
let z_closed = real(v(vbn_a))
let z_open = real(v(vbn_b))
let loop_gain = 1 - z_open / z_closed
echo "loop_gain = $&loop_gain"
.endc

.end
