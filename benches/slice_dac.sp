* slicing DAC transfer over all codes
* ============================================================================
* slice_dac.sp                 slicing DAC transfer, all 256 codes
* ============================================================================

* ----------------------------------------------------------------------------
* Bias block and the DAC on the replica gate level
* ----------------------------------------------------------------------------

vdd vdd 0 {vdd}
vpd pd 0 0
vfast fast 0 0
xbias vdd 0 pd fast vb_in vbp vbn bias_ok bias
rgate vb_in gate 40k
cgate gate 0 1.4p

vrep rep_in 0 0.6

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

xdut vdd 0 s7 s6 s5 s4 s3 s2 s1 s0 vbn vbp rep_in slice_dac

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

  * current pulled out of rep_in
  let out = -i(vrep)
  set value = $&out
  destroy
  setplot const
  let isink[code] = $value
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Transfer figures
* ----------------------------------------------------------------------------

let lsb = (isink[255] - isink[0]) / 255
let step = isink[1,255] - isink[0,254]
let dnl = step / lsb - 1
let lsb_na = lsb * 1e9
let range_min_ua = isink[0] * 1e6
let range_max_ua = isink[255] * 1e6
let monotonic = vecmin(step) gt 0
let dnl_max_lsb = vecmax(abs(dnl))

echo "lsb_na = $&lsb_na"
echo "range_min_ua = $&range_min_ua"
echo "range_max_ua = $&range_max_ua"
echo "monotonic = $&monotonic"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc

.end
