amrhalfrail start-up from 0 V with a 200 uA sink
* ----------------------------------------------------------------
* startup.sp  converter started from 0 V under full load
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_dut.sp
.include include/converter_normal_mode.sp

.param iload = 200u
* Every node starts at 0 V and the supply ramps in 100 ns.
.param vin0  = 0
.param trst  = 200n
.param tstop = 3.5u

.include include/converter_record.sp
.end
