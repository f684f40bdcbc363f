* ----------------------------------------------------------------
* cmp_decision.sp  comparator decision time on held inputs
* ----------------------------------------------------------------
* The differential alternates between 20 mV above and 20 mV below the trim
* range of the offset (about -10 to +40 mV), so FIRE toggles every cycle at
* every corner and code.

.param vcm    = {0.48*vdd}
.param dvhigh = 60m
.param dvlow  = -30m

* ---------------------------------------------------------------- supplies and clock
vsup   vin    0      {vdd}
vhalf  half   0      {vdd/2}
vck    ck_src 0      pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck    ck_src ck     1k

* ---------------------------------------------------------------- trim code 10010
vt4    trim4  0      {vdd}
vt3    trim3  0      0
vt2    trim2  0      0
vt1    trim1  0      {vdd}
vt0    trim0  0      0

* ---------------------------------------------------------------- inputs
* Each input is a 400 fF held node behind 10 kOhm, so the kickback of the
* evaluation acts on a capacitance of the size that the samplers give.
vnow   now_src  0    {vcm}
vpast  past_src 0    pwl(0 {vcm+dvlow}
+  52n {vcm+dvlow}  52.5n {vcm+dvhigh} 102n {vcm+dvhigh} 102.5n {vcm+dvlow}
+ 152n {vcm+dvlow} 152.5n {vcm+dvhigh} 202n {vcm+dvhigh} 202.5n {vcm+dvlow}
+ 252n {vcm+dvlow} 252.5n {vcm+dvhigh} 302n {vcm+dvhigh} 302.5n {vcm+dvlow})
rnow   now_src  v_now  10k
rpast  past_src v_past 10k
chnow  v_now    0    400f
chpast v_past   0    400f

* ---------------------------------------------------------------- device under test
xcmp   v_past v_now ck trim4 trim3 trim2 trim1 trim0 fire vin 0 comparator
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
