controller co-simulation check, PAS updates with fire held low
* ----------------------------------------------------------------
* cosim_check.sp  controller wrapper clocked at 20 MHz, fire low
* ----------------------------------------------------------------
* The kit models and standard cells are not included here; the deck
* runs from a scratch copy that adds them.
.include ../../top/controller_cosim.spice

.param vdd = 1.2

* ---------------------------------------------------------------- sources
VVIN  vin    0 {vdd}
VCK   ckpad  0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
RCK   ckpad  ck 50
VRST  rstpad 0 pwl(0 0 62n 0 62.5n {vdd})
RRST  rstpad rst 200
VFIRE fire   0 0
VM2   m2     0 0
VM1   m1     0 0
VM0   m0     0 0

* ---------------------------------------------------------------- device and loads
XDUT ck rst fire m2 m1 m0 en update trimsel obssel testout vin 0 controller_cosim
CEN   en      0 20f
CUPD  update  0 30f
CTRIM trimsel 0 20f
COBS  obssel  0 20f
CTEST testout 0 2p

* ---------------------------------------------------------------- run
* One transient only: the co-simulation cannot be started twice in one
* ngspice session.
.control
set num_threads=1
tran 0.2n 5.2u
meas tran update_first  when v(update)=0.6 rise=1
meas tran update_second when v(update)=0.6 rise=2
meas tran update_third  when v(update)=0.6 rise=3
meas tran update_width  trig v(update) val=0.6 rise=2 targ v(update) val=0.6 fall=2
meas tran burst_start   when v(en)=0.6 rise=1
meas tran burst_width   trig v(en) val=0.6 rise=1 targ v(en) val=0.6 fall=1
meas tran trimsel_max   max v(trimsel)
meas tran obssel_max    max v(obssel)
let pas_cycles    = (update_third - update_second) / 50n
let update_cycles = update_width / 50n
let burst_cycles  = burst_width / 50n
let lead_cycles   = (update_second - burst_start) / 50n
echo "pas_cycles = $&pas_cycles"
echo "update_cycles = $&update_cycles"
echo "burst_cycles = $&burst_cycles"
echo "burst_to_update_cycles = $&lead_cycles"
.endc
.end
