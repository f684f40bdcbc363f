amrhalfrail start-up from 0 V with a 200 uA sink
* ----------------------------------------------------------------
* startup.sp  converter started from 0 V under full load
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_dut.sp
.include include/converter_normal_mode.sp

* Start-up sweeps the comparator through every common mode from 0 V, and at
* reltol 5e-4 the run at tt stopped in a regeneration at 1.18 us; 2.5e-4
* resolves it. The last .options line sets the simulator's value.
.options reltol=2.5e-4

.param iload = 200u
* Every node starts at 0 V and the supply ramps in 100 ns.
.param vin0  = 0
.param trst  = 200n
* The slowest start settled in 1.16 us (ss_cold), and the final value is
* the mean of the last 20 cycles, from 1.8 us on.
.param tstop = 2.8u

.include include/converter_record.sp
.end
