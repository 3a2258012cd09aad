* ============================================================================
* m1_noise.sp                  input device noise at its bias point
* ============================================================================

* device under test
vdrain vd 0 0.75
ldrain vd d 1
vg g 0 dc 0.6 ac 1
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=48 nf=8
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'

* simulator temperature for kT
btemp tc 0 v=temper

.control
* gate voltage for 400 uA
dc vg 0.4 0.9 0.002
let id = -i(vdrain)
meas dc vgs_bias find v(g) when id=400u
if vgs_bias < 0.3
  echo m1_noise: no bias point
  quit 1
end
alter vg dc = $&vgs_bias
op
let gm = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgg = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let id_op = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let m1_gm_ms = gm * 1e3
let m1_gm_over_id = gm / id_op
let m1_cgg_ff = cgg * 1e15
print m1_gm_ms m1_gm_over_id m1_cgg_ff
set gm_bias = "$&gm"
let kelvin = v(tc) + 273.15
set kelvin = "$&kelvin"

* gate-referred noise
noise v(d) vg dec 20 10k 100meg
setplot noise1
let vn = inoise_spectrum
* points of dec 20 from 10 kHz: 100 kHz, 1 MHz, 10 MHz, 25 MHz
let vn_100k = vn[20]
let vn_1m = vn[40]
let vn_25m = vn[68]
let k = 68
while k > 0
  if vn[k] > 1.414 * vn_25m
    break
  end
  let k = k - 1
end
let corner_hz = frequency[k]

* figures
let m1_vn_100k_nv = vn_100k * 1e9
let m1_vn_1m_nv = vn_1m * 1e9
let m1_vn_25m_nv = vn_25m * 1e9
let m1_gamma = vn_25m^2 * $gm_bias / (4 * 1.380649e-23 * $kelvin)
let m1_flicker_corner_mhz = corner_hz / 1e6
print m1_vn_100k_nv m1_vn_1m_nv m1_vn_25m_nv m1_gamma m1_flicker_corner_mhz
.endc
.end
