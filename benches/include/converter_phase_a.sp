* ----------------------------------------------------------------
* converter_phase_a.sp  initial state in phase A near regulation
* ----------------------------------------------------------------
* The non-overlap latches have no reset, so they start in phase A,
* and the fly capacitors start at their phase-A voltages.
.ic v(xdut.xmatrix.t1)={vdd} v(xdut.xmatrix.b1)={vstart}
+   v(xdut.xmatrix.t2)={vstart} v(xdut.xmatrix.b2)=0
.ic v(xdut.pa)={vdd} v(xdut.pb)=0 v(xdut.offa)=0 v(xdut.offb)={vdd}
+   v(xdut.xphase.lat)={vdd}
* The held nodes float in the operating point, and one tracking phase
* at ss_cold settles only about 93 % of a large step, so they start at
* the output level.
.ic v(xdut.vnow)={vstart} v(xdut.vpast)={vstart}
