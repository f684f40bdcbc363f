* ----------------------------------------------------------------
* droop.sp  held V_PAST droop over 32 comparator cycles
* ----------------------------------------------------------------

.include include/trim_nominal.sp

.param vcm = {0.48*vdd}

* ---------------------------------------------------------------- supplies and clock
vsup   vin     0  {vdd}
vck    ck_src  0  pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck    ck_src  ck 1k
vt4    trim4   0  {trim4*vdd}
vt3    trim3   0  {trim3*vdd}
vt2    trim2   0  {trim2*vdd}
vt1    trim1   0  {trim1*vdd}
vt0    trim0   0  {trim0*vdd}

* ---------------------------------------------------------------- output and pads
* Pads sit at 0 V, where they drift in normal mode.
vout   out_src 0  {vcm}
rout   out_src vout 1k
vpadn  padn_src 0 0
rpadn  padn_src pad_now 1k
vpadp  padp_src 0 0
rpadp  padp_src pad_past 1k

* ---------------------------------------------------------------- update strobe
* As the controller drives it, the strobe rises at a rising CK edge and falls
* 0.3 ns after the next falling edge, through the same kit buffer.
vupd   upd_src 0  pwl(0 0 50.2n 0 50.3n {vdd} 75.5n {vdd} 75.6n 0)
xbupd  update upd_src vin 0 sg13g2_buf_2
xwupd  update 0 cparasitic c=10f

* ---------------------------------------------------------------- device under test
xmux   vout pad_now pad_past in_now in_past v_now v_past 0 0 vin 0 test_mux
xsnow  in_now  v_now  ck vin    vin 0 sample_hold
xspast in_past v_past ck update vin 0 sample_hold
xcmp   v_past v_now ck trim4 trim3 trim2 trim1 trim0 fire vin 0 comparator
cfire  fire    0  10f

* Both held nodes start at the output level, so that the short track phase of
* the single update leaves no settling residue in the pedestal.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd} v(v_now)={vcm} v(v_past)={vcm}
.options method=gear reltol=1e-4
.tran 0.1n 1.71u

* ---------------------------------------------------------------- droop, same clock phase
.meas tran vpast_start find v(v_past) at=95n
.meas tran vpast_end   find v(v_past) at=1695n
.meas tran droop_mv    param='1e3*abs(vpast_end - vpast_start)'

* ---------------------------------------------------------------- pedestal
* Both samplers take the same VOUT at 75 ns, and both are read at 95 ns,
* before V_NOW tracks again.
.meas tran vnow_held  find v(v_now)  at=95n
.meas tran pedestal_mv param='1e3*abs(vpast_start - vnow_held)'

.end
