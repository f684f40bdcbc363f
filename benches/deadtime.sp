* deadtime.sp  dead time at the switch gates and delay D
* ----------------------------------------------------------------
* deadtime.sp  dead time at the switch gates and delay D
* ----------------------------------------------------------------

.param period = 50n

* ---------------------------------------------------------------- supplies and clock
VIN    vin    0      {vdd}
VCK    cksrc  0      PULSE({vdd} 0 35n 200p 200p {period/2-200p} {period})
RCK    cksrc  ck     50

* CK starts high, so the enable latch is transparent from the start.
* Two bursts, EN changing while CKD is high
VEN    ensrc  0      PWL(0 {vdd} 175n {vdd} 175.2n 0 300n 0 300.2n {vdd} 425n {vdd} 425.2n 0)
REN    ensrc  en     50
XWEN   en     0      cparasitic c=20f
XWCK   ck     0      cparasitic c=20f

* ---------------------------------------------------------------- converter stage
Xmatrix vin vout 0 pa pb offa offb switch_matrix
Xphase  ck en offa offb pa pb vin 0 nonoverlap

* ---------------------------------------------------------------- load
Iload  vout   0      200u
Xdecap vout   0      cap_cmim w=816.5u l=816.5u

.ic v(vout)={0.48*vdd} v(xmatrix.t1)={vdd} v(xmatrix.b1)={0.48*vdd}
+   v(xmatrix.t2)={0.48*vdd} v(xmatrix.b2)=0

* The NOR latch and the enable latch have no reset pin, so they start
* from phase A through initial conditions.
.ic v(pa)={vdd} v(pb)=0 v(offa)=0 v(offb)={vdd} v(xphase.lat)={vdd}

.options method=gear reltol=1e-4
.save v(vin) v(vout) v(ck) v(pb) v(xphase.ckd)
+ v(xmatrix.gpi1) v(xmatrix.gno1) v(xmatrix.gpo1) v(xmatrix.gst1) v(xmatrix.gns1)
+ v(xmatrix.gpi2) v(xmatrix.gno2) v(xmatrix.gpo2) v(xmatrix.gst2) v(xmatrix.gns2)

.control
tran 0.05n 470n 0 0.2n

* ---------------------------------------------------------------- delay D
* D is CK falling at the pin to CKD falling (the latch closing edge); the
* phase delay adds the non-overlap wait up to PB rising.
meas tran vhalf avg v(vin) from=0 to=10n
let vmid = vhalf/2
meas tran tck  when v(ck)=$&vmid fall=1
meas tran tckd when v(xphase.ckd)=$&vmid fall=1
meas tran tpb  when v(pb)=$&vmid rise=1
let delay_ns = (tckd - tck)*1e9
let phase_delay_ns = (tpb - tck)*1e9
echo "delay_ns = $&delay_ns"
echo "phase_delay_ns = $&phase_delay_ns"

* ---------------------------------------------------------------- dead time
* A switch conducts while |Vgs| against its own source exceeds 0.25 V. For
* each plate node and swap, dead = (opposing switch on) - (switch off).
* Five swaps to B (three, then two) and five back to A.
* gate drive of each switch against its own source
let spi1 = v(vin)-v(xmatrix.gpi1)
let sno1 = v(xmatrix.gno1)-v(vout)
let spo1 = v(vout)-v(xmatrix.gpo1)
let sst1 = v(xmatrix.gst1)-v(vout)
let sns1 = v(xmatrix.gns1)
let spi2 = v(vin)-v(xmatrix.gpi2)
let sno2 = v(xmatrix.gno2)-v(vout)
let spo2 = v(vout)-v(xmatrix.gpo2)
let sst2 = v(xmatrix.gst2)-v(vout)
let sns2 = v(xmatrix.gns2)

let vt = 0.25
let dmin = 1
let dmax = -1
let k = 1
while k le 5
  * swap A to B
  meas tran a1 when spi1=$&vt fall=$&k
  meas tran b1 when sno1=$&vt rise=$&k
  meas tran a2 when spo1=$&vt fall=$&k
  meas tran a3 when sst1=$&vt fall=$&k
  meas tran b2 when sns1=$&vt rise=$&k
  meas tran a4 when sno2=$&vt fall=$&k
  meas tran b4 when spi2=$&vt rise=$&k
  meas tran a5 when sns2=$&vt fall=$&k
  meas tran b5 when spo2=$&vt rise=$&k
  meas tran b6 when sst2=$&vt rise=$&k
  let doff = (a2 + a3 + abs(a2 - a3))/2
  let don  = (b5 + b6 - abs(b5 - b6))/2
  let d1 = b1 - a1
  let d2 = b2 - doff
  let d3 = b4 - a4
  let d4 = don - a5
  echo "swap to B $&k  T1 $&d1  B1 $&d2  T2 $&d3  B2 $&d4"
  let dmin = (dmin + d1 - abs(dmin - d1))/2
  let dmin = (dmin + d2 - abs(dmin - d2))/2
  let dmin = (dmin + d3 - abs(dmin - d3))/2
  let dmin = (dmin + d4 - abs(dmin - d4))/2
  let dmax = (dmax + d1 + abs(dmax - d1))/2
  let dmax = (dmax + d2 + abs(dmax - d2))/2
  let dmax = (dmax + d3 + abs(dmax - d3))/2
  let dmax = (dmax + d4 + abs(dmax - d4))/2

  * swap B to A
  meas tran a1 when sno1=$&vt fall=$&k
  meas tran b1 when spi1=$&vt rise=$&k
  meas tran a2 when sns1=$&vt fall=$&k
  meas tran b2 when spo1=$&vt rise=$&k
  meas tran b3 when sst1=$&vt rise=$&k
  meas tran a4 when spi2=$&vt fall=$&k
  meas tran b4 when sno2=$&vt rise=$&k
  meas tran a5 when spo2=$&vt fall=$&k
  meas tran a6 when sst2=$&vt fall=$&k
  meas tran b5 when sns2=$&vt rise=$&k
  let doff = (a5 + a6 + abs(a5 - a6))/2
  let don  = (b2 + b3 - abs(b2 - b3))/2
  let d1 = b1 - a1
  let d2 = don - a2
  let d3 = b4 - a4
  let d4 = b5 - doff
  echo "swap to A $&k  T1 $&d1  B1 $&d2  T2 $&d3  B2 $&d4"
  let dmin = (dmin + d1 - abs(dmin - d1))/2
  let dmin = (dmin + d2 - abs(dmin - d2))/2
  let dmin = (dmin + d3 - abs(dmin - d3))/2
  let dmin = (dmin + d4 - abs(dmin - d4))/2
  let dmax = (dmax + d1 + abs(dmax - d1))/2
  let dmax = (dmax + d2 + abs(dmax - d2))/2
  let dmax = (dmax + d3 + abs(dmax - d3))/2
  let dmax = (dmax + d4 + abs(dmax - d4))/2
  let k = k + 1
end
let dead_min_ns = dmin*1e9
let dead_max_ns = dmax*1e9
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
.endc

.end
