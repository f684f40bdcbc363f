* ----------------------------------------------------------------
* converter_dut.sp  the converter on one supply
* ----------------------------------------------------------------
XDUT vin vout 0 ck rst t4 t3 t2 t1 t0 m2 m1 m0 padnow padpast testout amrhalfrail
