* ----------------------------------------------------------------
* droop.sp  held V_PAST droop over 32 comparator cycles
* ----------------------------------------------------------------
* V_PAST samples at the second falling edge and then holds while the comparator
* decides every cycle against a V_NOW sampler that samples every cycle.

.param vcm = {0.48*vdd}

* ---------------------------------------------------------------- supplies and clock
vsup   vin     0  {vdd}
vck    ck_src  0  pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck    ck_src  ck 1k

* ---------------------------------------------------------------- output and pads
* Pads sit at 0 V, the level that pulls hardest on the T-switch of V_PAST.
vout   out_src 0  {vcm}
rout   out_src vout 1k
vpadn  padn_src 0 0
rpadn  padn_src pad_now 1k
vpadp  padp_src 0 0
rpadp  padp_src pad_past 1k

* ---------------------------------------------------------------- update strobe
* As the controller drives it, the strobe rises just after a rising CK edge and
* falls 1 ns after the next falling edge, so the sample is the bottom-plate
* sample of that falling edge and SAMPLE is low before CK rises again.
vupd   update  0  pwl(0 0 50.5n 0 51n {vdd} 76n {vdd} 76.2n 0)

* ---------------------------------------------------------------- device under test
xmux   vout pad_now pad_past in_now in_past v_now v_past 0 0 vin 0 test_mux
xsnow  in_now  v_now  ck vin    vin 0 sample_hold
xspast in_past v_past ck update vin 0 sample_hold
xcmp   v_past v_now ck vin 0 0 vin 0 fire vin 0 comparator
cfire  fire    0  10f

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.tran 0.1n 1.71u

* ---------------------------------------------------------------- droop, same clock phase
.meas tran vpast_start find v(v_past) at=95n
.meas tran vpast_end   find v(v_past) at=1695n
.meas tran droop_mv    param='1e3*abs(vpast_end - vpast_start)'

.end
