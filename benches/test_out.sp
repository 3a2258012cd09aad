* ============================================================================
* test_out.sp                  test output buffer driving the tester
* ============================================================================

.param incm = 0.345

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* The bias block has a supply of its own, so that the supply figures are the
* buffer's alone.
vdd    vdd     0  {vdd}
vddb   vdd_b   0  {vdd}
vpd    pd      0  0
vfast  fast    0  0
vtest  test    0  dc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xbias  vdd_b 0 pd fast vb_in vbp vbn bias_ok bias
cwvbp  vbp     0  200f

* ----------------------------------------------------------------------------
* Input: post-amplifier outputs, 11 kohm to vss
* ----------------------------------------------------------------------------

* The Thevenin form of the post-amplifier output: its 11 kohm load behind a
* source at the common mode, with the differential half on each side.
vcm    cm      0    {incm}
vdiff  diff    0    dc 0 ac 1
esrcp  src_p   cm   diff 0  0.5
esrcn  src_n   cm   diff 0  -0.5
rsrcp  src_p   inp  11k
rsrcn  src_n   inn  11k

* ----------------------------------------------------------------------------
* Device under test and the tester
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inn test vbp outp outn test_out
cpinp  outp    0    10p
cpinn  outn    0    10p

* forced signal for the isolation run, 50 ohm once connected
vforce force   0    dc 0 ac 0
rforce force   outp 1e12

.control

* ----------------------------------------------------------------------------
* Test mode: headroom at both ends of the input common mode
* ----------------------------------------------------------------------------

op
let high = v(vdd)
set high = $&high
alter vtest dc=$high

* accumulators live in the constants plot, which every analysis sees
setplot const
let worst = 10
let ends = vector(2)
let count = 0
foreach common 0.27 0.42
  alter vcm dc=$common
  op
  foreach device xm3.msky130_fd_pr__pfet_01v8 xm7.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8_lvt xm9.msky130_fd_pr__pfet_01v8_lvt xm15.msky130_fd_pr__nfet_01v8_lvt xm18.msky130_fd_pr__nfet_01v8_lvt xm16.msky130_fd_pr__nfet_01v8 xm19.msky130_fd_pr__nfet_01v8
    let margin = @m.xdut.{$device}[vds] - @m.xdut.{$device}[vdsat]
    if margin lt worst
      let worst = margin
    end
  end
  let ends[count] = (v(outp) + v(outn)) / 2
  let count = count + 1
end
let sat_margin_mv = worst * 1e3
let out_cm_low = ends[0]
let out_cm_high = ends[1]
print sat_margin_mv out_cm_low out_cm_high

* ----------------------------------------------------------------------------
* Test mode: operating point
* ----------------------------------------------------------------------------

alter vcm dc=0.345
op
let supply_ma = -i(vdd) * 1e3
let out_cm = (v(outp) + v(outn)) / 2
let gm_out = @m.xdut.xm15.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
print supply_ma out_cm gm_out

* ----------------------------------------------------------------------------
* Test mode: gain, bandwidth and input capacitance
* ----------------------------------------------------------------------------

ac dec 40 100k 2g
let pins = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_vv find pins at=1meg
let edge = gain_vv / sqrt(2)
meas ac bw when pins=$&edge fall=1
meas ac top max pins
let bw_mhz = bw / 1e6
let peaking_db = 20 * log10(top / gain_vv)
let cin = imag((v(src_p) - v(inp)) / 11k / v(inp)) / (2 * pi * frequency)
meas ac cin_test find cin at=10meg
let cin_test_ff = cin_test * 1e15
print gain_vv bw_mhz peaking_db cin_test_ff

* ----------------------------------------------------------------------------
* Test mode: linearity over +-150 mV
* ----------------------------------------------------------------------------

* gain over the whole swing against the gain at the crossing, worse of the
* two ends of the common mode
setplot const
let worst = 0
foreach common 0.27 0.42
  alter vcm dc=$common
  dc vdiff -150m 150m 10m
  let out = v(outp) - v(outn)
  let wide = (out[30] - out[0]) / 0.3
  let small = (out[16] - out[14]) / 0.02
  let change = 100 * (wide / small - 1)
  if abs(change) gt abs(worst)
    let worst = change
  end
end
let linearity_pct = worst
print linearity_pct
alter vcm dc=0.345

* ----------------------------------------------------------------------------
* Mission mode: idle current, pins and input capacitance
* ----------------------------------------------------------------------------

* from a transient out of test mode, so that the pull-downs are seen to act
save vdd#branch outp
tran 10n 4u
meas tran mission_i avg vdd#branch from=3.5u to=4u
meas tran pin find v(outp) at=4u
let mission_na = -mission_i * 1e9
let pin_mv = pin * 1e3
print mission_na pin_mv

alter vtest dc=0
save all
ac dec 40 100k 2g
let cin = imag((v(src_p) - v(inp)) / 11k / v(inp)) / (2 * pi * frequency)
meas ac cin_mission find cin at=10meg
let cin_mission_ff = cin_mission * 1e15
print cin_mission_ff

* bias block powered down, vbp at vdd
alter vpd dc=$high
op
let pd_na = -i(vdd) * 1e9
print pd_na
alter vpd dc=0

* ----------------------------------------------------------------------------
* Mission mode: isolation from test_p to inp
* ----------------------------------------------------------------------------

alter vdiff acmag=0
alter vforce acmag=1
alter rforce resistance=50
ac dec 40 100k 2g
let leak = abs(v(inp) / v(force))
meas ac leak_1m find leak at=1meg
meas ac leak_50m find leak at=50meg
let isolation_1m_db = -20 * log10(leak_1m)
let isolation_50m_db = -20 * log10(leak_50m)
print isolation_1m_db isolation_50m_db
.endc

.end
