comparator decisions from 0 V common mode upward
* ----------------------------------------------------------------
* inputrange.sp  comparator decisions over the input common mode
* ----------------------------------------------------------------
.include include/trim_nominal.sp

.param dvnom = 15m

* ---------------------------------------------------------------- supplies and clock
vsup   vin    0      {vdd}
vck    ck_src 0      pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck    ck_src ck     1k
vt4    trim4  0      {trim4*vdd}
vt3    trim3  0      {trim3*vdd}
vt2    trim2  0      {trim2*vdd}
vt1    trim1  0      {trim1*vdd}
vt0    trim0  0      {trim0*vdd}

* ---------------------------------------------------------------- inputs
* Each common-mode level, from 0 V to 0.6 VIN, gets one cycle with V_PAST
* dV below V_NOW, where FIRE must stay low, and one with V_PAST three dV above
* it, where FIRE must go high. Start-up begins with both held nodes at 0 V.
vnow   now_src  0    pwl(0 0
+ 2n {0.0*vdd} 49.5n {0.0*vdd}
+ 52n {0.0*vdd} 99.5n {0.0*vdd}
+ 102n {0.1*vdd} 149.5n {0.1*vdd}
+ 152n {0.1*vdd} 199.5n {0.1*vdd}
+ 202n {0.2*vdd} 249.5n {0.2*vdd}
+ 252n {0.2*vdd} 299.5n {0.2*vdd}
+ 302n {0.3*vdd} 349.5n {0.3*vdd}
+ 352n {0.3*vdd} 399.5n {0.3*vdd}
+ 402n {0.4*vdd} 449.5n {0.4*vdd}
+ 452n {0.4*vdd} 499.5n {0.4*vdd}
+ 502n {0.5*vdd} 549.5n {0.5*vdd}
+ 552n {0.5*vdd} 599.5n {0.5*vdd}
+ 602n {0.6*vdd} 649.5n {0.6*vdd}
+ 652n {0.6*vdd} 699.5n {0.6*vdd})
vpast  past_src 0    pwl(0 0
+ 2n {0.0*vdd-dvnom} 49.5n {0.0*vdd-dvnom}
+ 52n {0.0*vdd+3*dvnom} 99.5n {0.0*vdd+3*dvnom}
+ 102n {0.1*vdd-dvnom} 149.5n {0.1*vdd-dvnom}
+ 152n {0.1*vdd+3*dvnom} 199.5n {0.1*vdd+3*dvnom}
+ 202n {0.2*vdd-dvnom} 249.5n {0.2*vdd-dvnom}
+ 252n {0.2*vdd+3*dvnom} 299.5n {0.2*vdd+3*dvnom}
+ 302n {0.3*vdd-dvnom} 349.5n {0.3*vdd-dvnom}
+ 352n {0.3*vdd+3*dvnom} 399.5n {0.3*vdd+3*dvnom}
+ 402n {0.4*vdd-dvnom} 449.5n {0.4*vdd-dvnom}
+ 452n {0.4*vdd+3*dvnom} 499.5n {0.4*vdd+3*dvnom}
+ 502n {0.5*vdd-dvnom} 549.5n {0.5*vdd-dvnom}
+ 552n {0.5*vdd+3*dvnom} 599.5n {0.5*vdd+3*dvnom}
+ 602n {0.6*vdd-dvnom} 649.5n {0.6*vdd-dvnom}
+ 652n {0.6*vdd+3*dvnom} 699.5n {0.6*vdd+3*dvnom})
rnow   now_src  in_now  1k
rpast  past_src in_past 1k

* ---------------------------------------------------------------- device under test
xsnow  in_now  v_now  ck vin vin 0 sample_hold
xspast in_past v_past ck vin vin 0 sample_hold
xcmp   v_past v_now ck trim4 trim3 trim2 trim1 trim0 fire vin 0 comparator
cfire  fire   0      10f

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.tran 0.05n 700n

* ---------------------------------------------------------------- decisions
.meas tran fire00 find v(fire) at=45n
.meas tran fire01 find v(fire) at=95n
.meas tran fire02 find v(fire) at=145n
.meas tran fire03 find v(fire) at=195n
.meas tran fire04 find v(fire) at=245n
.meas tran fire05 find v(fire) at=295n
.meas tran fire06 find v(fire) at=345n
.meas tran fire07 find v(fire) at=395n
.meas tran fire08 find v(fire) at=445n
.meas tran fire09 find v(fire) at=495n
.meas tran fire10 find v(fire) at=545n
.meas tran fire11 find v(fire) at=595n
.meas tran fire12 find v(fire) at=645n
.meas tran fire13 find v(fire) at=695n
.meas tran wrong_decisions param='
+ (fire00 > vdd/2 ? 1 : 0) + (fire01 < vdd/2 ? 1 : 0) + (fire02 > vdd/2 ? 1 : 0) + (fire03 < vdd/2 ? 1 : 0) +
+ (fire04 > vdd/2 ? 1 : 0) + (fire05 < vdd/2 ? 1 : 0) + (fire06 > vdd/2 ? 1 : 0) + (fire07 < vdd/2 ? 1 : 0) +
+ (fire08 > vdd/2 ? 1 : 0) + (fire09 < vdd/2 ? 1 : 0) + (fire10 > vdd/2 ? 1 : 0) + (fire11 < vdd/2 ? 1 : 0) +
+ (fire12 > vdd/2 ? 1 : 0) + (fire13 < vdd/2 ? 1 : 0)'

.end
