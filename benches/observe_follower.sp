* ----------------------------------------------------------------
* observe_follower.sp  held-node followers in observe mode
* ----------------------------------------------------------------

.param vcm = {0.48*vdd}

* ---------------------------------------------------------------- supplies and selects
vsup   vin     0  {vdd}
vtrim  trimsel 0  0
vobs   obssel  0  {vdd}

* ---------------------------------------------------------------- held nodes and pads
* The held nodes come from their hold capacitors, here a source behind
* 1 kOhm, and each pad carries the tester's 1 pF and 100 MOhm. V_PAST
* steps up by 20 mV at 100 ns and V_NOW down by 20 mV at 300 ns.
vout   out_src  0  {vcm}
rout   out_src  vout 1k
vnow   now_src  0  pwl(0 {vcm} 300n {vcm} 301n {vcm-0.02})
rnow   now_src  held_now 1k
vpast  past_src 0  pwl(0 {vcm} 100n {vcm} 101n {vcm+0.02})
rpast  past_src held_past 1k
cpadn  pad_now  0  1p
rpadn  pad_now  0  100meg
cpadp  pad_past 0  1p
rpadp  pad_past 0  100meg

* ---------------------------------------------------------------- device under test
xmux   vout pad_now pad_past in_now in_past held_now held_past trimsel obssel vin 0 test_mux
cin    in_now   0 400f
cip    in_past  0 400f

* ---------------------------------------------------------------- off state
* A second multiplexer in normal mode, its pads held at VIN by the tester,
* the level that pulls hardest on the open output switches.
vsoff  vin_off  0  {vdd}
vhoff  held_off 0  {vcm}
vpoff  pad_off  0  {vdd}
xoff   vout pad_off pad_off off_now off_past held_off held_off 0 0 vin_off 0 test_mux
cion   off_now  0 400f
ciop   off_past 0 400f

.tran 0.1n 600n

* ---------------------------------------------------------------- falling step of V_NOW
.meas tran now_min   min v(pad_now) from=300n to=600n
.meas tran now_final find v(pad_now) at=595n
.meas tran undershoot_mv param='1e3*(now_final - now_min)'
.meas tran f10       when v(pad_now)='vcm - 0.002' fall=1
.meas tran f90       when v(pad_now)='vcm - 0.018' fall=1
.meas tran fall_ns   param='1e9*(f90 - f10)'

* ---------------------------------------------------------------- step of V_PAST
* Static error at both levels, overshoot and 10 to 90 % rise of the step.
.meas tran err_low   find par('v(pad_past) - v(held_past)') at=95n
.meas tran err_high  find par('v(pad_past) - v(held_past)') at=595n
.meas tran err_now   find par('v(pad_now) - v(held_now)') at=595n
.meas tran error_mv  param='1e3*max(max(abs(err_low), abs(err_high)), abs(err_now))'
.meas tran pad_max   max v(pad_past) from=100n to=600n
.meas tran final     find v(pad_past) at=595n
.meas tran overshoot_mv param='1e3*(pad_max - final)'
.meas tran t10       when v(pad_past)='vcm + 0.002' rise=1
.meas tran t90       when v(pad_past)='vcm + 0.018' rise=1
.meas tran rise_ns   param='1e9*(t90 - t10)'
.meas tran step_ns   param='max(rise_ns, fall_ns)'
.meas tran overshoot_worst_mv param='max(overshoot_mv, undershoot_mv)'
.meas tran i_on      find i(vsup) at=595n
.meas tran supply_ua param='-1e6*i_on'

.meas tran i_off     find i(vsoff) at=595n
.meas tran i_held    find i(vhoff) at=595n
.meas tran i_pad     find i(vpoff) at=595n
.meas tran off_na    param='-1e9*i_off'
.meas tran held_pa   param='-1e12*i_held'
.meas tran pad_na    param='-1e9*i_pad'

.end
