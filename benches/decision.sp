* ----------------------------------------------------------------
* decision.sp  comparator decision time behind two samplers
* ----------------------------------------------------------------
* FIRE alternates each cycle: the differential steps 2 mV above and 2 mV below
* the comparator offset at the nominal trim code 10010, taken per corner from
* the drift run.

.param vcm    = {0.48*vdd}
.param dvnom  = {vdd < 1.14 ? 11.0m : (vdd > 1.26 ? 18.5m : 15.2m)}
.param dvhigh = {dvnom + 2m}
.param dvlow  = {dvnom - 2m}

* ---------------------------------------------------------------- supplies and clock
vsup   vin    0      {vdd}
vhalf  half   0      {vdd/2}
vck    ck_src 0      pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck    ck_src ck     1k

* ---------------------------------------------------------------- inputs
* Levels change 2 ns after each rising edge, so each sample sees a settled level.
vnow   now_src  0    {vcm}
vpast  past_src 0    pwl(0 {vcm+dvlow}
+  52n {vcm+dvlow}  52.5n {vcm+dvhigh} 102n {vcm+dvhigh} 102.5n {vcm+dvlow}
+ 152n {vcm+dvlow} 152.5n {vcm+dvhigh} 202n {vcm+dvhigh} 202.5n {vcm+dvlow}
+ 252n {vcm+dvlow} 252.5n {vcm+dvhigh} 302n {vcm+dvhigh} 302.5n {vcm+dvlow})
rnow   now_src  in_now  1k
rpast  past_src in_past 1k

* ---------------------------------------------------------------- device under test
xsnow  in_now  v_now  ck vin vin 0 sample_hold
xspast in_past v_past ck vin vin 0 sample_hold
xcmp   v_past v_now ck vin 0 0 vin 0 fire vin 0 comparator
cfire  fire   0      10f

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-4
.tran 0.05n 350n

* ---------------------------------------------------------------- decision times
.meas tran ck2 when v(ck)=v(half) fall=1 td=100n
.meas tran fi2 when v(fire)=v(half) cross=1 td=100n
.meas tran ck3 when v(ck)=v(half) fall=1 td=150n
.meas tran fi3 when v(fire)=v(half) cross=1 td=150n
.meas tran ck4 when v(ck)=v(half) fall=1 td=200n
.meas tran fi4 when v(fire)=v(half) cross=1 td=200n
.meas tran ck5 when v(ck)=v(half) fall=1 td=250n
.meas tran fi5 when v(fire)=v(half) cross=1 td=250n
.meas tran ck6 when v(ck)=v(half) fall=1 td=300n
.meas tran fi6 when v(fire)=v(half) cross=1 td=300n
.meas tran t_dec_ns param='1e9*max(max(max(fi2-ck2, fi3-ck3), max(fi4-ck4, fi5-ck5)), fi6-ck6)'

.end
