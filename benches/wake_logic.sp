* ============================================================================
* wake_logic.sp                 wake-up sequence timing and power-down levels
* ============================================================================

.include ../spice/wake_logic.spice

.param t_pd=100n t_bias=400n t_pd_again=1.703u

vdd vdd 0 {vdd}

* Clock, 50 MHz through 100 ohm
vclk clk_src 0 pulse 0 {vdd} 10n 150p 150p 9.85n 20n
rclk clk_src clk 100

* pd and bias_ok through 1 kohm
* pd is asserted again between two clk edges to show the asynchronous reset.
vpd  pd_src   0 pwl 0 {vdd} {t_pd} {vdd} {t_pd+1n} 0 {t_pd_again} 0 {t_pd_again+1n} {vdd}
rpd  pd_src   pd 1k
vbias bias_src 0 pwl 0 0 {t_bias} 0 {t_bias+1n} {vdd}
rbias bias_src bias_ok 1k

xlogic vdd 0 clk pd bias_ok fast settle lat_en ready wake_logic

* Sequence times from pd falling
.meas tran fast_fall   when v(fast)={vdd/2}   fall=1 td=150n
.meas tran settle_fall when v(settle)={vdd/2} fall=1 td=150n
.meas tran ready_rise  when v(ready)={vdd/2}  rise=1 td=150n
.meas tran lat_en_rise when v(lat_en)={vdd/2} rise=1 td=150n
.meas tran fast_fall_us   param='(fast_fall - t_pd) * 1e6'
.meas tran settle_fall_us param='(settle_fall - t_pd) * 1e6'
.meas tran ready_rise_us  param='(ready_rise - t_pd) * 1e6'
.meas tran lat_en_rise_us param='(lat_en_rise - t_pd) * 1e6'

* Levels in power-down, with bias_ok low, and 5 ns after pd returns
.meas tran fast_pd     find v(fast)   at=90n
.meas tran settle_pd   find v(settle) at=90n
.meas tran lat_en_pd   find v(lat_en) at=90n
.meas tran ready_pd    find v(ready)  at=90n
.meas tran fast_bias   find v(fast)   at=390n
.meas tran settle_bias find v(settle) at=390n
.meas tran lat_en_bias find v(lat_en) at=390n
.meas tran ready_bias  find v(ready)  at=390n
.meas tran fast_again   find v(fast)   at='t_pd_again + 5n'
.meas tran settle_again find v(settle) at='t_pd_again + 5n'
.meas tran lat_en_again find v(lat_en) at='t_pd_again + 5n'
.meas tran ready_again  find v(ready)  at='t_pd_again + 5n'
.meas tran pd_ok param='(min(min(fast_pd, settle_pd), min(fast_bias, settle_bias)) > 0.9 * vdd) *
+ (min(fast_again, settle_again) > 0.9 * vdd) *
+ (max(max(lat_en_pd, ready_pd), max(lat_en_bias, ready_bias)) < 0.1 * vdd) *
+ (max(lat_en_again, ready_again) < 0.1 * vdd)'

* Transient
* ngspice 45 stops with a timestep too small at 130 ns when the step limit
* is exactly 20 ps, with the kit buffers in and with or without XSPICE
* (10, 15 and 25 to 200 ps all run). A tran in .control beside .meas cards
* makes batch mode run the transient twice, so the dot analysis is used.
.save v(fast) v(settle) v(lat_en) v(ready)
.tran 50p 1.75u

.end
