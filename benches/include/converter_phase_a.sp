* ----------------------------------------------------------------
* converter_phase_a.sp  initial state in phase A near regulation
* ----------------------------------------------------------------
* The non-overlap latches have no reset, so they start in phase A with
* the enable latch empty, and the fly capacitors start at their phase-A
* voltages. With the latch set, the clock's low start requested phase B at
* once and lifted VOUT by 7 to 9 mV before the first rising edge.
.ic v(xdut.xcore.xmatrix.t1)={vdd} v(xdut.xcore.xmatrix.b1)={vstart}
+   v(xdut.xcore.xmatrix.t2)={vstart} v(xdut.xcore.xmatrix.b2)=0
.ic v(xdut.xcore.pa)={vdd} v(xdut.xcore.pb)=0 v(xdut.xcore.offa)=0 v(xdut.xcore.offb)={vdd}
+   v(xdut.xcore.xphase.lat)=0
* The held nodes float in the operating point, and one tracking phase
* at ss_cold settles only about 93 % of a large step, so they start at
* the output level.
.ic v(xdut.xcore.vnow)={vstart} v(xdut.xcore.vpast)={vstart}
