* ----------------------------------------------------------------
* converter_record.sp  records the converter run for the post script
* ----------------------------------------------------------------
* Charges are integrated on ngspice's own time points, before the
* record is resampled, so narrow current spikes are counted in full.
.control
set wr_singlescale
set wr_vecnames
run
let qin      = integ(-i(vvin))
let eload    = integ(v(vout)*i(vsense))
let qload    = integ(i(vsense))
let inominal = 0*qload + iload_nominal
let vin      = v(vin)
let vout     = v(vout)
let ck       = v(ck)
let en       = v(xdut.xcore.en)
let fire     = v(xdut.xcore.fire)
let update   = v(xdut.xcore.update)
let trimsel  = v(xdut.xcore.trimsel)
linearize vin vout qin eload qload inominal ck en fire update trimsel
wrdata converter.dat vin vout qin eload qload inominal ck en fire update trimsel
.endc
