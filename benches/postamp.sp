* ============================================================================
* postamp.sp                   post-amplifier loaded by the latch
* ============================================================================

.param incm = 45m

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* The post-amplifier has a supply of its own so that supply_ua is its alone.
* vbp comes from the bias block, because the load resistors track the tail
* currents over corners only through the beta multiplier. The bias core's
* noise is filtered off here so that noise_nv is the post-amplifier's own.
* In the macro that noise turns differential through the unequal source
* impedances at inp and inn, and the noise bench counts it.
vdd    vdd     0  {vdd}
vddb   vdd_b   0  {vdd}
vddl   vdd_l   0  {vdd}
vpd    pd      0  0
vfast  fast    0  0
xbias  vdd_b 0 pd fast vb_in vbp_core vbn bias_ok bias
rquiet vbp_core vbp 1meg noisy=0
cquiet vbp     vdd_b  100p
cwvbp  vbp_core 0  200f

* ----------------------------------------------------------------------------
* Input: eq_out from 3 kohm, ref behind its filter
* ----------------------------------------------------------------------------

* The source network is noiseless, so noise_nv is the post-amplifier's own
* with the share of the bias block. The levels are the dark level (-3 mV),
* the 0.2 uA level (+3 mV) and the 1 uA level (+27 mV) around the slicing
* level. A run of seven ones at 1 uA ends at 160 ns, then from 240 ns the
* 0.2 uA pattern 1,0,1,1,0,0,1,0 runs with its edges 0.5 ns after the clock
* falls.
vsig   src_p   cm  dc 0 ac 1 pwl(
+ 0n      -3m     20n     -3m     21n     27m     160n    27m     161n    -3m
+ 240.5n  -3m     241.5n  3m      260.5n  3m      261.5n  -3m     280.5n  -3m
+ 281.5n  3m      320.5n  3m      321.5n  -3m     360.5n  -3m     361.5n  3m
+ 380.5n  3m      381.5n  -3m)
vcm    cm      0    {incm}
rsrc   src_p   inp  3k   noisy=0
rref   cm      inn  65k  noisy=0
cref   inn     0    20p
cweq   inp     0    30f
cwref  inn     0    30f

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inn outp outn vbp postamp
xload  vdd_l 0 outp outn clk lat_en dout latch
cdout  dout    0  20f
vclk   clk_src 0  pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclk   clk_src clk 100
ven    en_src  0  {vdd}
ren    en_src  lat_en 100

* estimated wire loads, the outputs as in teloq_rx
cwmidp xdut.mid_p  0  10f
cwmidn xdut.mid_n  0  10f
cwoutp outp        0  20f
cwoutn outn        0  20f

.control

* ----------------------------------------------------------------------------
* Headroom at both ends of the input common mode
* ----------------------------------------------------------------------------

let worst = 10
foreach common 25m 60m
  alter vcm dc=$common
  op
  foreach device xm1.msky130_fd_pr__pfet_01v8 xm2.msky130_fd_pr__pfet_01v8_hvt xm3.msky130_fd_pr__pfet_01v8_hvt xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8_lvt xm6.msky130_fd_pr__pfet_01v8_lvt
    let margin = @m.xdut.{$device}[vds] - @m.xdut.{$device}[vdsat]
    if margin lt worst
      let worst = margin
    end
  end
end
let sat_margin_mv = worst * 1e3
print sat_margin_mv

* ----------------------------------------------------------------------------
* Operating point and power-down
* ----------------------------------------------------------------------------

alter vcm dc=45m
op
let supply_ua = -i(vdd) * 1e6
let out_cm = (v(outp) + v(outn)) / 2
let high = v(vdd)
set high = $&high
print supply_ua out_cm

alter vpd dc=$high
op
let pd_na = -i(vdd) * 1e9
print pd_na
alter vpd dc=0

* ----------------------------------------------------------------------------
* Gain, bandwidth and input capacitance
* ----------------------------------------------------------------------------

ac dec 40 100k 2g
let pins = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_vv find pins at=1meg
let edge = gain_vv / sqrt(2)
meas ac bw when pins=$&edge fall=1
let bw_mhz = bw / 1e6
let cin = imag((v(src_p) - v(inp)) / 3000 / v(inp)) / (2 * pi * frequency)
meas ac cin_pin find cin at=10meg
let cin_ff = cin_pin * 1e15
print gain_vv bw_mhz cin_ff

* ----------------------------------------------------------------------------
* Linearity to the 1 uA level
* ----------------------------------------------------------------------------

* the 1 uA level against five times the 0.2 uA level, both from the dark
* level, at each end of the common mode (the inner sweep is vsig)
dc vsig -3m 27m 6m vcm 25m 60m 35m
let out = v(outp) - v(outn)
let low_cm = 100 * (1 - (out[5] - out[0]) / (5 * (out[1] - out[0])))
let high_cm = 100 * (1 - (out[11] - out[6]) / (5 * (out[7] - out[6])))
let compression_pct = low_cm
if abs(high_cm) gt abs(low_cm)
  let compression_pct = high_cm
end
print compression_pct
alter vcm dc=45m

* ----------------------------------------------------------------------------
* Input noise, 1 to 20 MHz
* ----------------------------------------------------------------------------

noise v(outp, outn) vsig lin 20 1meg 20meg
setplot previous
let noise_nv = vecmax(inoise_spectrum) * 1e9
print noise_nv

* ----------------------------------------------------------------------------
* Recovery after a run of ones at 1 uA, latch idle
* ----------------------------------------------------------------------------

alter ven dc=0
tran 25p 400n
linearize v(outp) v(outn)
set idle = $curplot
let idle_dm = v(outp) - v(outn)
let idle_cm = (v(outp) + v(outn)) / 2
meas tran dark find idle_dm at=19n
meas tran lit find idle_dm at=159n
meas tran after find idle_dm at=180n
let recovery_pct = abs(after - dark) / abs(lit - dark) * 100
let band = dark + 0.02 * (lit - dark)
meas tran back when idle_dm=$&band fall=1 td=160n
let settle_ns = back * 1e9 - 160
print recovery_pct settle_ns

* ----------------------------------------------------------------------------
* Kickback, latch clocked against latch idle
* ----------------------------------------------------------------------------

* Each window runs from a falling clock edge to the next rising edge. The
* excursion is read over the 0.2 uA pattern, since at the 1 uA level the
* channel charge of the latch pair differs by side and the excursion follows
* the signal. What is left at the next rising edge is read over every window.
* A measure that fails leaves its figure at 1 V, so the row shows it.
alter ven dc=$high
tran 25p 400n
linearize v(outp) v(outn)
let kick_dm = abs(v(outp) - v(outn) - {$idle}.idle_dm)
let kick_cm = abs((v(outp) + v(outn)) / 2 - {$idle}.idle_cm)
let worst_dm = 0
let worst_cm = 0
let worst_left = 0
let fall = 20n
while fall lt 390n
  let rise = fall + 10n
  let before = rise - 0.2n
  let peak = -1
  let common = -1
  let left = -1
  meas tran peak max kick_dm from=$&fall to=$&rise
  meas tran common max kick_cm from=$&fall to=$&rise
  meas tran left find kick_dm at=$&before
  if (peak lt 0) or (common lt 0) or (left lt 0)
    let peak = 1
    let common = 1
    let left = 1
  end
  if fall gt 239n
    let worst_dm = max(worst_dm, peak)
    let worst_cm = max(worst_cm, common)
  end
  let worst_left = max(worst_left, left)
  let fall = fall + 20n
end
let kick_mv = worst_dm * 1e3
let kick_cm_mv = worst_cm * 1e3
let kick_residual_mv = worst_left * 1e3
print kick_mv kick_cm_mv kick_residual_mv
.endc

.end
