* ----------------------------------------------------------------
* converter_rig.sp  supply, clock, pins and load of the converter
* ----------------------------------------------------------------

* supply, ramped from vin0 so that start-up can begin at 0 V
VVIN vin 0 pwl(0 {vin0} 100n {vdd})

* 20 MHz clock from a 50 ohm pad driver with 200 ps edges
VCK  ckpad 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
RCK  ckpad ck 50

* reset, released after trst
VRST rstpad 0 pwl(0 0 {trst} 0 {trst+0.5n} {vdd})
RRST rstpad rst 200

* static trim code
VT4  t4 0 {trim4*vdd}
VT3  t3 0 {trim3*vdd}
VT2  t2 0 {trim2*vdd}
VT1  t1 0 {trim1*vdd}
VT0  t0 0 {trim0*vdd}

* pads, unconnected in operation
CPADN padnow  0 1p
CPADP padpast 0 1p
RPADN padnow  0 100meg
RPADP padpast 0 100meg
CTEST testout 0 2p

* load: 1 nF decap and a cascode mirror sink
XDECAP vout 0 cap_cmim w=816.5u l=816.5u
VSENSE vout sink 0
.include load_sink.sp
.csparam iload_nominal = {iload}

* ---------------------------------------------------------------- analysis
* A 1 Tohm shunt on every node keeps the matrix solvable when a dynamic
* node floats; it leaks 0.6 pA at the output level. At reltol 1e-3 the step
* grew to 0.25 ns across the comparator's regeneration and a steady run
* stopped with "timestep too small". The steady and start-up decks need
* 2.5e-4 and set it themselves.
* The step is capped at 1 ns rather than the 0.25 ns print step: the
* error control sets it through every edge, and steady at tt and 50 uA and
* at tt and ff_hot and 200 uA gave the same figures in three quarters of
* the time.
.options reltol=5e-4 rshunt=1e12
.tran 0.25n {tstop} 0 1n
