amrhalfrail return from trim mode to normal operation
* ----------------------------------------------------------------
* modechange.sp  trim mode, then normal operation at 50 uA
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_dut.sp

.param iload   = 50u
.param vin0    = {vdd}
.param trst    = 22n
.param tchange = 1.01u
.param tstop   = 3.5u

* trim mode (100) until tchange, then normal (000)
VM2 m2 0 pwl(0 {vdd} {tchange} {vdd} {tchange+0.5n} 0)
VM1 m1 0 0
VM0 m0 0 0

* tester on the pads: V_PAST is left 15 mV above V_NOW
VTESTN testnow  0 {0.48*vdd}
VTESTP testpast 0 {0.48*vdd + 15m}
RTESTN testnow  padnow  1k
RTESTP testpast padpast 1k
.param vstart = {0.49*vdd}
.ic v(vout)={vstart}
.include include/converter_phase_a.sp
.include include/converter_record.sp
.end
