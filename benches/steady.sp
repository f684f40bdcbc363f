amrhalfrail steady state at one load current
* ----------------------------------------------------------------
* steady.sp  converter in regulation at one load current
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_dut.sp
.include include/converter_normal_mode.sp

* At reltol 5e-4 the run at tt and 200 uA stopped at 1.231 us, where the
* step had grown to 0.16 ns at the start of a regeneration of the drawn
* comparator, whose segment source nodes carry about 1 fF; 2.5e-4 resolves
* it. The last .options line sets the simulator's value.
.options reltol=2.5e-4

.param iload = 50u
.param vin0  = {vdd}
.param trst  = 22n
* Five or more bursts after 0.6 us of settling, one burst being the
* droop to dV plus the burst, or the periodic activation. The interval
* follows the slowest corner, ss_cold, where bursts came every 1.6 to
* 1.8 us at 20 uA, 0.7 to 0.85 us at 50 uA and 0.3 us at 200 uA with the
* sink at its nominal current.
.param tburst = {min(1.8u, max(25p/iload + 0.2u, 35p/iload))}
.param tstop  = {0.8u + 6*tburst}
* The loop settles at 0.46 to 0.48 VIN over the corners. From 0.485 VIN
* the runs at ss_cold were still falling at their end.
.param vstart = {0.475*vdd}
.ic v(vout)={vstart}
.include include/converter_phase_a.sp
.include include/converter_record.sp
.end
