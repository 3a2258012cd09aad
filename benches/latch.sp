* ============================================================================
* latch.sp                     latch decision, idle and offset
* ============================================================================

.param incm = 0.35
.param step = 12m
.param ramp = 15m

* ----------------------------------------------------------------------------
* Supply, clock and enable
* ----------------------------------------------------------------------------

vdd    vdd      0       {vdd}
vclk   clk_src  0       pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclk   clk_src  clk     100
ven    en_src   0       pwl(0 {vdd} 185n {vdd} 185.15n 0 305n 0 305.15n {vdd})
ren    en_src   lat_en  100

* ----------------------------------------------------------------------------
* Differential input through 5 kohm
* ----------------------------------------------------------------------------

* The input moves at each falling clock edge. While enabled the decisions at
* 10 to 170 ns are -,+,-,+,-,+,+,-,- and while disabled (185 to 305 ns) the
* input keeps alternating. From 330 ns a ramp of 0.4 mV a cycle finds the offset.
* The 12 mV step is the smallest side of the window at the lowest postamp gain,
* and stays clear of a 3 sigma offset, so every mismatch sample decides too.
vdiff  diff  0  pwl(
+ 0n      {-step}  20.1n   {-step}  20.2n   {step}   40.1n   {step}
+ 40.2n   {-step}  60.1n   {-step}  60.2n   {step}   80.1n   {step}
+ 80.2n   {-step}  100.1n  {-step}  100.2n  {step}   140.1n  {step}
+ 140.2n  {-step}  180.1n  {-step}  180.2n  {step}   200.1n  {step}
+ 200.2n  {-step}  220.1n  {-step}  220.2n  {step}   240.1n  {step}
+ 240.2n  {-step}  260.1n  {-step}  260.2n  {step}   280.1n  {step}
+ 280.2n  {-step}  300.1n  {-step}  300.2n  {-ramp}  330n    {-ramp}
+ 1830n   {ramp})
vcm    cm     0     {incm}
ep     src_p  cm    diff 0  0.5
en     src_n  cm    diff 0 -0.5
rp     src_p  inp   5k
rn     src_n  inn   5k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inn clk lat_en dout latch
cout   dout 0 20f

* estimated wire loads
cwp    xdut.fold_p   0  2f
cwn    xdut.fold_n   0  2f
cdp    xdut.dec_p    0  2f
cdn    xdut.dec_n    0  2f
cset   xdut.set_b    0  2f
creset xdut.reset_b  0  2f
chold  xdut.hold     0  2f
cholb  xdut.hold_b   0  2f
ctail  xdut.tail     0  2f
cclk   xdut.clk_b    0  5f
cinp   inp           0  20f
cinn   inn           0  20f
cdout  dout          0  5f

.control
save v(vdd) v(cm) v(clk) v(dout) v(inp) v(inn) v(diff) v(xdut.clk_b) i(vdd)
tran 25p 1840n
let half = v(vdd)[0] / 2

* decision time, both polarities
* A missing or late edge counts as 1 s, so decide_ns shows it.
let worst = 0
foreach edge 30 70 110
  let start = $edge * 1e-9 - 5e-9
  let delay = -1
  meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(dout) val=$&half rise=1 td=$&start
  if (delay lt 0) or (delay gt 10e-9)
    let delay = 1
  end
  let worst = max(worst, delay)
end
foreach edge 50 90 150
  let start = $edge * 1e-9 - 5e-9
  let delay = -1
  meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(dout) val=$&half fall=1 td=$&start
  if (delay lt 0) or (delay gt 10e-9)
    let delay = 1
  end
  let worst = max(worst, delay)
end
let decide_ns = worst * 1e9
print decide_ns

* bit check, 9 ns after each edge
compose edges  values 10n 30n 50n 70n 90n 110n 130n 150n 170n
compose expect values 0 1 0 1 0 1 1 0 0
let errors = 0
let index = 0
while index lt length(edges)
  let sample = edges[index] + 9e-9
  let level = -1
  meas tran level find v(dout) at=$&sample
  let got = level gt half
  if (level lt -0.5) or (got ne expect[index])
    let errors = errors + 1
  end
  let index = index + 1
end
print errors

* kickback onto the 5 kohm source
let kick = v(inp) - v(inn) - v(diff)
let common = (v(inp) + v(inn)) / 2 - v(cm)
meas tran kick_high max kick from=20n to=180n
meas tran kick_low min kick from=20n to=180n
meas tran common_high max common from=20n to=180n
meas tran common_low min common from=20n to=180n
let kick_diff_mv = max(abs(kick_high), abs(kick_low)) * 1e3
let kick_cm_mv = max(abs(common_high), abs(common_low)) * 1e3
print kick_diff_mv kick_cm_mv

* disabled, nothing may move
* The tail floats while disabled and is still discharging in this window, so
* idle_na is an upper bound on the static current.
meas tran dout_high max v(dout) from=195n to=295n
meas tran dout_low min v(dout) from=195n to=295n
meas tran clock_high max v(xdut.clk_b) from=195n to=295n
meas tran clock_low min v(xdut.clk_b) from=195n to=295n
meas tran idle_current avg i(vdd) from=195n to=295n
let idle_dout_mv = (dout_high - dout_low) * 1e3
let idle_clock_mv = (clock_high - clock_low) * 1e3
let idle_toggles = ((dout_high - dout_low) gt half) + ((clock_high - clock_low) gt half)
let idle_na = -idle_current * 1e9
print idle_dout_mv idle_clock_mv idle_toggles idle_na

* offset, midway between the last 0 and the first 1 on the ramp
let flip = -1
meas tran flip when v(dout)=$&half rise=1 td=320n
let edge = 10e-9 + 20e-9 * floor((flip - 10e-9) / 20e-9)
let before = edge - 20e-9
meas tran above find v(diff) at=$&edge
meas tran below find v(diff) at=$&before
let offset_mv = (above + below) / 2 * 1e3
print offset_mv
.endc

.end
