amrhalfrail input power with no load
* ----------------------------------------------------------------
* noload.sp  no-load input power and energy account by block
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_normal_mode.sp

.param iload = 0
.param vin0  = {vdd}
.param trst  = 22n
* Four periodic activations of 32 cycles after a short settling time: the
* updates come at 1.61, 3.21, 4.81 and 6.41 us at every corner, and the
* window from the first to the last holds three whole activations.
.param tstop = 6.6u
.param vstart = {0.495*vdd}
.ic v(vout)={vstart}
.include include/converter_phase_a.sp
.include include/converter_record.sp
.include include/converter_metered.sp
.end
