* ----------------------------------------------------------------
* sh_track.sp  sampler tracking of a step within one phase
* ----------------------------------------------------------------

.param vcm  = {0.48*vdd}
.param step = 20m

* ---------------------------------------------------------------- supplies and clock
vsup   vin     0  {vdd}
vck    ck_src  0  pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck    ck_src  ck 1k

* ---------------------------------------------------------------- input
* The input steps by 20 mV as the second tracking phase opens, through about
* the test multiplexer's resistance at tt.
vsig   in_src  0  pwl(0 {vcm} 50n {vcm} 50.5n {vcm + step})
rsig   in_src  in 2k

* ---------------------------------------------------------------- device under test
* SAMPLE is held high, as on the V_NOW sampler, and the held node carries the
* gate and wiring of one comparator input.
xdut   in out ck vin vin 0 sample_hold
cload  out 0 30f

.tran 0.05n 100n

* ---------------------------------------------------------------- tracking error
.meas tran held_first  find v(out) at=45n
.meas tran held_second find v(out) at=95n
.meas tran track_error_pct param='100*abs(1 - (held_second - held_first)/step)'

.end
