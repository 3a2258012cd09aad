* ============================================================================
* core_trim.sp                 equalizer zeros of fe_core against its input pole
* ============================================================================

* ----------------------------------------------------------------------------
* Neighbouring blocks, from their schematics
* ----------------------------------------------------------------------------
* xschem leaves the top subcircuit line commented, so each netlist is wrapped.

.subckt bias vdd vss pd fast vb_in vbp vbn bias_ok
.include $ROOT/build/xschem/bias.spice
.ends bias

.subckt postamp vdd vss inp inn outp outn vbp
.include $ROOT/build/xschem/postamp.spice
.ends postamp

.subckt ref_filter vss eq_rep ref settle
.include $ROOT/build/xschem/ref_filter.spice
.ends ref_filter

.subckt latch vdd vss inp inn clk lat_en dout
.include $ROOT/build/xschem/latch.spice
.ends latch

* ----------------------------------------------------------------------------
* Supply, bias and core
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
xbias vdd 0 pd fast vb_in vbp vbn bias_ok bias
xfe   vdd 0 pd_in rep_in vb_in vbp pd eq4 eq3 eq2 eq1 eq0 eq_out eq_rep fe_core

* photodiode, 1 pF and 1 nA of dark current, lit in AC only
dpd 0 pd_in photodiode
.model photodiode d is=1n cjo=1p m=0 eg=0 xti=0
iph pd_in 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Loads: post-amplifier and latch on eq_out, reference filter on eq_rep
* ----------------------------------------------------------------------------

xref   0 eq_rep ref settle ref_filter
xpost  vdd 0 eq_out ref lat_p lat_n vbp postamp
xlatch vdd 0 lat_p lat_n clk lat_en dout latch
cdout  dout 0 20f

* ----------------------------------------------------------------------------
* Static pins through their source impedance
* ----------------------------------------------------------------------------
* Awake, reference filter in normal mode, latch enabled with its clock low.

vpd     pd_pin     0 dc 0
rpd     pd_pin     pd     1k
vfast   fast_pin   0 dc 0
rfast   fast_pin   fast   1k
vsettle settle_pin 0 dc 0
rsettle settle_pin settle 1k
vclk    clk_pin    0 dc 0
rclk    clk_pin    clk    100
vlaten  laten_pin  0 dc {vdd}
rlaten  laten_pin  lat_en 1k
veq4    eq4_pin    0 dc 0
req4    eq4_pin    eq4    1k
veq3    eq3_pin    0 dc 0
req3    eq3_pin    eq3    1k
veq2    eq2_pin    0 dc 0
req2    eq2_pin    eq2    1k
veq1    eq1_pin    0 dc 0
req1    eq1_pin    eq1    1k
veq0    eq0_pin    0 dc 0
req0    eq0_pin    eq0    1k

* the latch's SR pair is bistable with its clock stopped, so it gets a start
.nodeset v(xlatch.hold)=0 v(xlatch.hold_b)={vdd}

* 1 pS from every node, under 1 pA against the 1 nA dark current, as in the
* macro's fixture
.options rshunt=1e12 gmin=1e-11

.control
set wr_singlescale
set appendwrite

* dark operating point, for the log
op
let in_dc  = v(pd_in)
let pre_dc = v(xfe.pre_out)
let out_dc = v(eq_out)
let rep_dc = v(eq_rep)
echo "operating point: pd_in $&in_dc, pre_out $&pre_dc, eq_out $&out_dc, eq_rep $&rep_dc V"
destroy all

* input node, code 0: light pulls current out of pd_in, so Z is -v(pd_in)
ac dec 20 10k 100meg
let zr = -real(v(pd_in))
let zi = -imag(v(pd_in))
wrdata input.txt zr zi
destroy all

* equalizer of every code, appended to one file in code order
let supply = @vsupply[dc]
let code = 0
repeat 32
  let level4 = floor(code / 16) * supply
  let level3 = (floor(code / 8) - 2 * floor(code / 16)) * supply
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * supply
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
  let level0 = (code - 2 * floor(code / 2)) * supply
  alter veq4 dc = $&level4
  alter veq3 dc = $&level3
  alter veq2 dc = $&level2
  alter veq1 dc = $&level1
  alter veq0 dc = $&level0
  ac dec 20 10k 100meg
  let h = v(eq_out) / v(xfe.pre_out)
  let hr = real(h)
  let hi = imag(h)
  wrdata codes.txt hr hi
  destroy all
  let code = code + 1
end
echo "core_trim: ac done"
.endc

.end
