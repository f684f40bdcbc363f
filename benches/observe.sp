amrhalfrail observe mode at 200 uA
* ----------------------------------------------------------------
* observe.sp  converter entering observe mode under load
* ----------------------------------------------------------------
.include ../top/amrhalfrail.spice
.include include/trim_nominal.sp
.include include/converter_rig.sp
.include include/converter_dut.sp

* As in the steady deck, 2.5e-4 resolves the drawn comparator's regeneration.
.options reltol=2.5e-4

.param iload   = 200u
.param vin0    = {vdd}
.param trst    = 22n
.param vstart  = {0.475*vdd}
.param tchange = 1.0u
.param tstop   = 3.2u

* normal (000) until tchange, then observe (011)
VM2 m2 0 0
VM1 m1 0 pwl(0 0 {tchange} 0 {tchange+0.5n} {vdd})
VM0 m0 0 pwl(0 0 {tchange} 0 {tchange+0.5n} {vdd})

.ic v(vout)={vstart}
.include include/converter_phase_a.sp

* ---------------------------------------------------------------- record
.control
set wr_singlescale
set wr_vecnames
run
let vin      = v(vin)
let qload    = integ(i(vsense))
let inominal = 0*qload + iload_nominal
let vout     = v(vout)
let ck       = v(ck)
let en       = v(xdut.xcore.en)
let fire     = v(xdut.xcore.fire)
let update   = v(xdut.xcore.update)
let obssel   = v(xdut.xcore.obssel)
let padnow   = v(padnow)
let padpast  = v(padpast)
let vnow     = v(xdut.xcore.vnow)
let vpast    = v(xdut.xcore.vpast)
linearize vin vout qload inominal ck en fire update obssel padnow padpast vnow vpast
wrdata observe.dat vin vout qload inominal ck en fire update obssel padnow padpast vnow vpast
.endc
.end
