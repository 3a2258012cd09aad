* postamp.sp  post-amplifier gain, bandwidth, noise and recovery
* ============================================================================
* postamp.sp                   post-amplifier loaded by the latch
* ============================================================================

.param incm = 45m

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* The post-amplifier has a supply of its own so that supply_ua is its alone.
vdd    vdd     0  {vdd}
vddb   vdd_b   0  {vdd}
vddl   vdd_l   0  {vdd}
xbias  vbp vbp vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2
+      ad=1.16 as=2.32 pd=8.58 ps=17.16
ibias  vbp     0  10u

* ----------------------------------------------------------------------------
* Input through 3 kohm
* ----------------------------------------------------------------------------

* The source resistors are noiseless, so noise_nv is the post-amplifier's own.
* A 30 mV run is followed by -3 mV, then from 200 ns the input alternates by
* 0.3 mV a cycle for the kickback check.
vstep  step  0    dc 0 pwl(0 0 10n 0 11n 30m 110n 30m 111n -3m 180n -3m 181n 0
+ 200.1n 0 200.2n 0.3m 220.1n 0.3m 220.2n -0.3m 240.1n -0.3m 240.2n 0.3m
+ 260.1n 0.3m 260.2n -0.3m 280.1n -0.3m 280.2n 0.3m 300.1n 0.3m 300.2n -0.3m
+ 320.1n -0.3m 320.2n 0.3m 340.1n 0.3m 340.2n -0.3m)
vin    drive step dc 0 ac 1
vcm    cm    0    {incm}
ep     src_p cm   drive 0  0.5
en     src_n cm   drive 0 -0.5
rp     src_p inp  3k noisy=0
rn     src_n inn  3k noisy=0

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   vdd 0 inp inn outp outn vbp postamp
xload  vdd_l 0 outp outn clk lat_en dout latch
cout   dout 0 20f
vclk   clk_src 0  pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rclk   clk_src clk 100
ven    lat_en  0  {vdd}

* estimated wire loads, the outputs as in teloq_rx
cmidp  xdut.mid_p  0  10f
cmidn  xdut.mid_n  0  10f
coutp  outp        0  20f
coutn  outn        0  20f

.control
* operating point and offset
op
let supply_ua = -i(vdd) * 1e6
let out_cm = (v(outp) + v(outn)) / 2
let out_offset = v(outp) - v(outn)
print supply_ua out_cm

* gain and bandwidth, at the pins and from the source
ac dec 40 100k 2g
let pins = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let source = abs(v(outp) - v(outn))
meas ac gain_vv find pins at=100k
meas ac gain_src find source at=100k
let edge = gain_vv / sqrt(2)
let edge_src = gain_src / sqrt(2)
meas ac bw when pins=$&edge fall=1
meas ac bw_src when source=$&edge_src fall=1
let bw_mhz = bw / 1e6
let bw_src_mhz = bw_src / 1e6
let cin = imag((v(src_p) - v(inp)) / 3000 / v(inp)) / (2 * pi * frequency)
meas ac cin_pin find cin at=10meg
let cin_ff = cin_pin * 1e15
let offset_mv = op1.out_offset / gain_vv * 1e3
print gain_vv bw_mhz bw_src_mhz cin_ff offset_mv

* input-referred noise, 1 to 20 MHz
noise v(outp, outn) vin lin 20 1meg 20meg
setplot previous
let density = inoise_spectrum * 1e9
let noise_nv = density[4]
let noise_max_nv = vecmax(density)
print noise_nv noise_max_nv

* power-down, vbp at vdd
* With no bias current the diode-connected unit takes vbp to vdd.
alter ibias dc=0
op
let pd_na = -i(vdd) * 1e9
print pd_na
alter ibias dc=10u

* latch clocked, input levels 0.2 ns before each decision
save v(inp) v(inn) v(outp) v(outn)
tran 25p 360n
let out = v(outp) - v(outn)
compose edges values 229.8n 249.8n 269.8n 289.8n 309.8n 329.8n 349.8n
set clocked = ( )
let index = 0
while index lt length(edges)
  let at = edges[index]
  meas tran level find out at=$&at
  set clocked = ( $clocked $&level )
  let index = index + 1
end

* latch idle, recovery from the 30 mV run beyond the delay of the pins
alter ven dc=0
tran 25p 360n
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
meas tran out_final find out at=160n
meas tran pin_final find pin at=160n
let out_half = out_final / 2
let pin_half = pin_final / 2
meas tran out_cross when out=$&out_half fall=1 td=111n
meas tran pin_cross when pin=$&pin_half fall=1 td=111n
let recover_ns = (out_cross - pin_cross) * 1e9
print recover_ns

* kickback left at the latch input
compose edges values 229.8n 249.8n 269.8n 289.8n 309.8n 329.8n 349.8n
let residual = 0
let index = 0
foreach level $clocked
  let at = edges[index]
  meas tran idle find out at=$&at
  let error = abs($level - idle)
  if error gt residual
    let residual = error
  end
  let index = index + 1
end
let kick_residual_mv = residual * 1e3
print kick_residual_mv
.endc

.end
