* ----------------------------------------------------------------
* mux_ron.sp  test multiplexer on-resistance at the output level
* ----------------------------------------------------------------

.param vcm  = {0.48*vdd}
.param itest = 1u

* ---------------------------------------------------------------- supplies and selects
vsup   vin     0  {vdd}
* TRIMSEL is low for the output paths and high for the pad paths.
vtrim  trimsel 0  pwl(0 0 40n 0 41n {vdd})
vobs   obssel  0  0

* ---------------------------------------------------------------- sources
* Output and pads sit at the operating level behind 1 kOhm, and a small sink
* on each sampler input reads the path's resistance between the pins.
vout   out_src  0  {vcm}
rout   out_src  vout 1k
vpadn  padn_src 0  {vcm}
rpadn  padn_src pad_now 1k
vpadp  padp_src 0  {vcm}
rpadp  padp_src pad_past 1k
inow   in_now   0  {itest}
ipast  in_past  0  {itest}

* ---------------------------------------------------------------- device under test
xmux   vout pad_now pad_past in_now in_past held_now held_past trimsel obssel vin 0 test_mux
chn    held_now  0 400f
chp    held_past 0 400f

.tran 0.1n 80n

* ---------------------------------------------------------------- resistance of each path
.meas tran r_out_now   find par('(v(vout) - v(in_now)) / itest')     at=35n
.meas tran r_out_past  find par('(v(vout) - v(in_past)) / itest')    at=35n
.meas tran r_pad_now   find par('(v(pad_now) - v(in_now)) / itest')  at=75n
.meas tran r_pad_past  find par('(v(pad_past) - v(in_past)) / itest') at=75n
.meas tran ron_kohm    param='1e-3*max(max(r_out_now, r_out_past), max(r_pad_now, r_pad_past))'
.meas tran mismatch_ohm param='abs(r_out_now - r_out_past)'

.end
