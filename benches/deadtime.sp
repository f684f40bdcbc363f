* deadtime.sp  dead time at the switch gates and delay D
* ----------------------------------------------------------------
* deadtime.sp  dead time at the switch gates and delay D
* ----------------------------------------------------------------

.param period = 50n
.param vstart = {0.48*vdd}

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

.ic v(vout)={vstart} v(xmatrix.t1)={vdd} v(xmatrix.b1)={vstart}
+   v(xmatrix.t2)={vstart} v(xmatrix.b2)=0

* The NOR latch and the enable latch have no reset pin, so they start
* from phase A through initial conditions.
.ic v(pa)={vdd} v(pb)=0 v(offa)=0 v(offb)={vdd} v(xphase.lat)={vdd}

.options reltol=1e-3
.save v(vin) v(vout) v(ck) v(pb) v(xphase.ckd) v(xmatrix.b1) v(xmatrix.b2)
+ v(xmatrix.gpi1) v(xmatrix.gno1) v(xmatrix.gnb1) v(xmatrix.gns1)
+ v(xmatrix.gpi2) v(xmatrix.gno2) v(xmatrix.gnb2) v(xmatrix.gns2)

.control
* The operating case runs both bursts. The start-up case, with VOUT near
* 0.1 V, runs the first two swaps of each kind.
let dmin = 1
let dmax = -1
let run = 1
while run le 2
  if run eq 1
    tran 0.05n 470n 0 0.2n
    let nswap = 5
  else
    alterparam vstart = 0.1
    reset
    tran 0.05n 170n 0 0.2n
    let nswap = 2
  end

  * ---------------------------------------------------------------- delay D
  * D is CK falling at the pin to CKD falling (the latch closing edge); the
  * phase delay adds the non-overlap wait up to PB rising.
  if run eq 1
    meas tran vhalf avg v(vin) from=0 to=10n
    let vmid = vhalf/2
    meas tran tck  when v(ck)=$&vmid fall=1
    meas tran tckd when v(xphase.ckd)=$&vmid fall=1
    meas tran tpb  when v(pb)=$&vmid rise=1
    let delay_ns = (tckd - tck)*1e9
    let phase_delay_ns = (tpb - tck)*1e9
    echo "delay_ns = $&delay_ns"
    echo "phase_delay_ns = $&phase_delay_ns"
  end

  * ---------------------------------------------------------------- dead time
  * A switch conducts while its gate drive exceeds 0.25 V against the lower
  * of its channel terminals. For each plate node and swap, dead = (opposing
  * switch on) - (switch off).
  let spi1 = v(vin)-v(xmatrix.gpi1)
  let sno1 = v(xmatrix.gno1)-v(vout)
  let low1 = (v(vout) + v(xmatrix.b1) - abs(v(vout) - v(xmatrix.b1)))/2
  let snb1 = v(xmatrix.gnb1)-low1
  let sns1 = v(xmatrix.gns1)
  let spi2 = v(vin)-v(xmatrix.gpi2)
  let sno2 = v(xmatrix.gno2)-v(vout)
  let low2 = (v(vout) + v(xmatrix.b2) - abs(v(vout) - v(xmatrix.b2)))/2
  let snb2 = v(xmatrix.gnb2)-low2
  let sns2 = v(xmatrix.gns2)

  * Each crossing is searched from 4 ns after the CK edge that starts the
  * swap, so a glitch at an earlier swap cannot shift the count.
  let vt = 0.25
  let k = 1
  while k le nswap
    let tedge = 35n + 50n*(k - 1)
    if k gt 3
      let tedge = tedge + 150n
    end

    * swap A to B
    let tfrom = tedge + 4n
    meas tran a1 when spi1=$&vt fall=1 from=$&tfrom
    meas tran b1 when sno1=$&vt rise=1 from=$&tfrom
    meas tran a2 when snb1=$&vt fall=1 from=$&tfrom
    meas tran b2 when sns1=$&vt rise=1 from=$&tfrom
    meas tran a3 when sno2=$&vt fall=1 from=$&tfrom
    meas tran b3 when spi2=$&vt rise=1 from=$&tfrom
    meas tran a4 when sns2=$&vt fall=1 from=$&tfrom
    meas tran b4 when snb2=$&vt rise=1 from=$&tfrom
    let d1 = b1 - a1
    let d2 = b2 - a2
    let d3 = b3 - a3
    let d4 = b4 - a4
    echo "case $&run swap to B $&k  T1 $&d1  B1 $&d2  T2 $&d3  B2 $&d4"
    let dmin = (dmin + d1 - abs(dmin - d1))/2
    let dmin = (dmin + d2 - abs(dmin - d2))/2
    let dmin = (dmin + d3 - abs(dmin - d3))/2
    let dmin = (dmin + d4 - abs(dmin - d4))/2
    let dmax = (dmax + d1 + abs(dmax - d1))/2
    let dmax = (dmax + d2 + abs(dmax - d2))/2
    let dmax = (dmax + d3 + abs(dmax - d3))/2
    let dmax = (dmax + d4 + abs(dmax - d4))/2

    * swap B to A
    let tfrom = tedge + 29n
    meas tran a1 when sno1=$&vt fall=1 from=$&tfrom
    meas tran b1 when spi1=$&vt rise=1 from=$&tfrom
    meas tran a2 when sns1=$&vt fall=1 from=$&tfrom
    meas tran b2 when snb1=$&vt rise=1 from=$&tfrom
    meas tran a3 when spi2=$&vt fall=1 from=$&tfrom
    meas tran b3 when sno2=$&vt rise=1 from=$&tfrom
    meas tran a4 when snb2=$&vt fall=1 from=$&tfrom
    meas tran b4 when sns2=$&vt rise=1 from=$&tfrom
    let d1 = b1 - a1
    let d2 = b2 - a2
    let d3 = b3 - a3
    let d4 = b4 - a4
    echo "case $&run swap to A $&k  T1 $&d1  B1 $&d2  T2 $&d3  B2 $&d4"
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
  let run = run + 1
end

let dead_min_ns = dmin*1e9
let dead_max_ns = dmax*1e9
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
rusage time
.endc

.end
