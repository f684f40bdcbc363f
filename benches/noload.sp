amrhalfrail input power with no load
* ----------------------------------------------------------------
* noload.sp  converter held by periodic activation alone
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_normal_mode.sp

.param iload = 0
.param vin0  = {vdd}
.param trst  = 22n
* Five periodic activations of 32 cycles after a short settling time.
.param tstop = 9u

* A 1 Tohm shunt on every node keeps the matrix solvable when a dynamic
* node floats; it leaks 0.6 pA at the output level.
.options reltol=1e-3 rshunt=1e12
.tran 0.25n {tstop}
.param vstart = {0.495*vdd}
.ic v(vout)={vstart}
.include include/converter_phase_a.sp
.include include/converter_record.sp
.end
