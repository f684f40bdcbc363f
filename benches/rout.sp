* rout.sp  switch matrix output resistance and switching energy
* ----------------------------------------------------------------
* rout.sp  switch matrix output resistance and switching energy
* ----------------------------------------------------------------

.include include/capacitance.sp

.param iload  = 200u
.param period = 50n
.param vstart = {0.486*vdd}
.param enable = {vdd}

* ---------------------------------------------------------------- supplies and clock
VIN    vin    0      {vdd}
VCK    cksrc  0      PULSE({vdd} 0 35n 200p 200p {period/2-200p} {period})
RCK    cksrc  ck     50
VEN    ensrc  0      {enable}
REN    ensrc  en     50
XWEN   en     0      cparasitic c=20f
XWCK   ck     0      cparasitic c=20f

* ---------------------------------------------------------------- converter stage
Xmatrix vin vout 0 pa pb offa offb switch_matrix
Xphase  ck en offa offb pa pb vin 0 nonoverlap

* ---------------------------------------------------------------- load
Iload  vout   0      {iload}
Xdecap vout   0      cap_cmim w=816.5u l=816.5u

* phase A with the output and fly capacitors near their loaded levels
.ic v(vout)={vstart} v(xmatrix.t1)={vdd} v(xmatrix.b1)={vstart}
+   v(xmatrix.t2)={vstart} v(xmatrix.b2)=0

* The NOR latch and the enable latch have no reset pin, so they start
* from phase A through initial conditions.
.ic v(pa)={vdd} v(pb)=0 v(offa)=0 v(offb)={vdd} v(xphase.lat)={vdd}

.options reltol=1e-3
.save v(vin) v(vout) i(VIN) v(xmatrix.t1) v(xmatrix.b1) v(xmatrix.t2) v(xmatrix.b2)

.control
* Six periods settle from the initial conditions, ten are measured. Twenty
* settling periods moved rout_ohm by less than 0.2 Ohm.
let iout   = 200u
let window = 10
let tstart = 35n + 6*50n
let tstop  = tstart + window*50n
let tend   = tstop + 1n

* ---------------------------------------------------------------- output resistance
tran 0.1n $&tend 0 0.5n
meas tran vin_mean avg v(vin) from=$&tstart to=$&tstop
meas tran vout_mean avg v(vout) from=$&tstart to=$&tstop
let rout_ohm = (vin_mean/2 - vout_mean)/iout
echo "rout_ohm = $&rout_ohm"
echo "vout_mean_v = $&vout_mean"
set vin_level = "$&vin_mean"

* ---------------------------------------------------------------- switching energy
* With no output current every joule drawn from VIN is loss, less the change
* of energy stored on the output and fly capacitors (nominal values) between
* two instants of the same clock phase.
alterparam iload  = 0
alterparam vstart = {0.499*vdd}
reset
tran 0.1n $&tend 0 0.5n
meas tran qin integ i(VIN) from=$&tstart to=$&tstop
meas tran vo0 find v(vout) at=$&tstart
meas tran vo1 find v(vout) at=$&tstop
let vc1 = v(xmatrix.t1)-v(xmatrix.b1)
let vc2 = v(xmatrix.t2)-v(xmatrix.b2)
meas tran vc10 find vc1 at=$&tstart
meas tran vc11 find vc1 at=$&tstop
meas tran vc20 find vc2 at=$&tstart
meas tran vc21 find vc2 at=$&tstop
let ein       = -qin*$vin_level
let estored   = 0.5*c_store*(vo1^2 - vo0^2) + 0.5*c_flying*(vc11^2 - vc10^2 + vc21^2 - vc20^2)
let energy_pj = (ein - estored)/window*1e12
echo "energy_pj = $&energy_pj"

* ---------------------------------------------------------------- clocked energy
* With EN low the matrix rests in phase A, so the energy drawn per cycle is
* that of the non-overlap generator and the leakage of the matrix.
alterparam enable = 0
reset
tran 0.1n $&tend 0 0.5n
meas tran qidle integ i(VIN) from=$&tstart to=$&tstop
meas tran vi0 find v(vout) at=$&tstart
meas tran vi1 find v(vout) at=$&tstop
let eidle      = -qidle*$vin_level
let eidlestore = 0.5*c_store*(vi1^2 - vi0^2)
let clocked_pj = (eidle - eidlestore)/window*1e12
echo "clocked_pj = $&clocked_pj"
rusage time
.endc

.end
