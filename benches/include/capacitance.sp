* ----------------------------------------------------------------
* capacitance.sp  nominal capacitors on the output node
* ----------------------------------------------------------------
* The load decap, the output capacitor inside the IP and each fly
* capacitor. tools/record.py reads the same lines for stored energy.
.param c_decap  = 1n
.param c_output = 300p
.param c_fly    = 100p
.csparam c_store  = {c_decap + c_output}
.csparam c_flying = {c_fly}
