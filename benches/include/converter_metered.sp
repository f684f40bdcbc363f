* ----------------------------------------------------------------
* converter_metered.sp  the converter with each supply group metered
* ----------------------------------------------------------------
* The wrapper keeps the instance path of the IP, so the shared initial
* conditions and records reach the same nodes.
.subckt amrhalfrail_metered VIN_MATRIX VIN_PHASE VIN_CLOCK VIN_SENSE VIN_COMPARE VIN_CONTROL
+ VOUT VSS CK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE2 MODE1 MODE0 PAD_NOW PAD_PAST TEST_OUT
Xcore VIN_MATRIX VIN_PHASE VIN_CLOCK VIN_SENSE VIN_COMPARE VIN_CONTROL
+ VOUT VSS CK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE2 MODE1 MODE0 PAD_NOW PAD_PAST TEST_OUT amrhalfrail_core
.ends amrhalfrail_metered

XDUT vin_matrix vin_phase vin_clock vin_sense vin_compare vin_control
+ vout 0 ck rst t4 t3 t2 t1 t0 m2 m1 m0 padnow padpast testout amrhalfrail_metered

* supply meters
VMATRIX  vin vin_matrix  0
VPHASE   vin vin_phase   0
VCLOCK   vin vin_clock   0
VSENSE_SUPPLY vin vin_sense 0
VCOMPARE vin vin_compare 0
VCONTROL vin vin_control 0

* Charge drawn by each group, written for the energy account
.control
setplot tran1
let q_matrix  = integ(i(vmatrix))
let q_phase   = integ(i(vphase))
let q_clock   = integ(i(vclock))
let q_sense   = integ(i(vsense_supply))
let q_compare = integ(i(vcompare))
let q_control = integ(i(vcontrol))
linearize q_matrix q_phase q_clock q_sense q_compare q_control
wrdata supplies.dat q_matrix q_phase q_clock q_sense q_compare q_control
.endc
