* ============================================================================
* slice_dac.sp                 slicing DAC transfer and settling
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, replica gate load and the DAC
* ----------------------------------------------------------------------------

* The DAC has its own supply, so idd_ua and ipd_na are its alone.
vdd     vdd      0  {vdd}
vddd    vdd_dac  0  {vdd}
vpd     pd_src   0  0
rpd     pd_src   pd 1k
vfast   fast_src 0  0
rfast   fast_src fast 1k
xbias   vdd 0 pd fast vb_in vbp vbn bias_ok bias

rgate   vb_in    gate  40k
cgate   gate     0     1.4p

* replica gate: its Rr to vb_in and about 0.7 pF with Miller
xrr     vb_in    rep_in 0 sky130_fd_pr__res_high_po W=0.35 L=39.175
crep    rep_in   0     0.7p
vmeas   rep_in   rep_dac 0

* code bits through their driver resistance
vs7 s7_src 0 0
vs6 s6_src 0 0
vs5 s5_src 0 0
vs4 s4_src 0 0
vs3 s3_src 0 0
vs2 s2_src 0 0
vs1 s1_src 0 0
vs0 s0_src 0 0
rs7 s7_src s7 1k
rs6 s6_src s6 1k
rs5 s5_src s5 1k
rs4 s4_src s4 1k
rs3 s3_src s3 1k
rs2 s2_src s2 1k
rs1 s1_src s1 1k
rs0 s0_src s0 1k

xdut vdd_dac 0 s7 s6 s5 s4 s3 s2 s1 s0 vbn vbp rep_dac slice_dac

.nodeset v(vbp)={vdd-1.15} v(vbn)=0.78 v(vb_in)=0.67

.control
let isink = vector(256)
let code = 0
op
let supply = v(vdd)
set level = $&supply
setplot const

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

while code < 256
  let weight = 128
  let rest = code
  foreach bit 7 6 5 4 3 2 1 0
    let on = floor(rest / weight)
    let rest = rest - on * weight
    let weight = weight / 2
    let drive = on * $level
    alter vs$bit dc = $&drive
  end
  op
  if v(vbn) < 0.5
    echo "slice_dac: the bias did not start"
    quit 1
  end
  let out = i(vmeas)
  set value = $&out
  if code = 64
    let supply_current = -i(vddd)
    set idd = $&supply_current
  end
  destroy
  setplot const
  let isink[code] = $value
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Transfer figures
* ----------------------------------------------------------------------------

* DNL at a code is the step into it, so dnl[k-1] belongs to code k.
let lsb = (isink[255] - isink[0]) / 255
let step = isink[1,255] - isink[0,254]
let dnl = step / lsb - 1
let lsb_na = lsb * 1e9
let range_min_ua = isink[0] * 1e6
let range_max_ua = isink[255] * 1e6
let range_source_ua = -range_min_ua
let monotonic = vecmin(step) gt 0
let dnl_max_lsb = vecmax(abs(dnl))
let dnl_window = dnl[48,111]
let dnl_carry_max = vecmax(abs(dnl_window))
let dnl_56 = dnl[55]
let dnl_64 = dnl[63]
let dnl_80 = dnl[79]
let dnl_96 = dnl[95]
let dnl_112 = dnl[111]
let idd_ua = $idd * 1e6

echo "lsb_na = $&lsb_na"
echo "range_min_ua = $&range_min_ua"
echo "range_max_ua = $&range_max_ua"
echo "range_source_ua = $&range_source_ua"
echo "monotonic = $&monotonic"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_carry_max = $&dnl_carry_max"
echo "dnl_56 = $&dnl_56"
echo "dnl_64 = $&dnl_64"
echo "dnl_80 = $&dnl_80"
echo "dnl_96 = $&dnl_96"
echo "dnl_112 = $&dnl_112"
echo "idd_ua = $&idd_ua"

* ----------------------------------------------------------------------------
* Power-down current
* ----------------------------------------------------------------------------

alter vpd dc = $level
op
let ipd_na = -i(vddd) * 1e9
echo "ipd_na = $&ipd_na"
destroy
setplot const

* ----------------------------------------------------------------------------
* Wake-up at code 112
* ----------------------------------------------------------------------------

* pd falls at 0.2 us, and fast 0.75 us later, near count 30 of the sequencer.
* The error is read 0.9 us after bias_ok.
foreach bit 7 6 5 4 3 2 1 0
  alter vs$bit dc = 0
end
alter vs6 dc = $level
alter vs5 dc = $level
alter vs4 dc = $level
alter @vpd[pwl] = [ 0 $level 0.2u $level 0.201u 0 ]
alter @vfast[pwl] = [ 0 $level 0.95u $level 0.951u 0 ]

* Gear integration, because the trapezoidal rule rings on i(vmeas) here.
option method=gear
tran 2n 4u
let wake_sink = i(vmeas)
meas tran wake_ok_s when v(bias_ok)=0.9 rise=1
meas tran wake_final_a find wake_sink at=4u
let read_time = wake_ok_s + 0.9u
meas tran wake_read_a find wake_sink at=$&read_time
let bias_ok_ns = (wake_ok_s - 0.2u) * 1e9
let settle_err_lsb = abs(wake_read_a - wake_final_a) / const.lsb
echo "bias_ok_ns = $&bias_ok_ns"
echo "settle_err_lsb = $&settle_err_lsb"
.endc

.end
