* ----------------------------------------------------------------
* amrhalfrail.spice  top level of the 2:1 supply halver
* ----------------------------------------------------------------
.include ../cells/switch_matrix.spice
.include ../cells/nonoverlap.spice
.include ../cells/sample_hold.spice
.include ../cells/comparator.spice
.include ../cells/test_mux.spice
.include controller_cosim.spice

* ---------------------------------------------------------------- core
* Each block group has its own supply pin, so that a testbench can
* meter it. The IP ties them together below.
.subckt amrhalfrail_core VIN_MATRIX VIN_PHASE VIN_CLOCK VIN_SENSE VIN_COMPARE VIN_CONTROL
+ VOUT VSS CK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE2 MODE1 MODE0 PAD_NOW PAD_PAST TEST_OUT

* controller
Xcontrol  CK RST_N FIRE MODE2 MODE1 MODE0 EN UPDATE TRIMSEL OBSSEL TEST_OUT VIN_CONTROL VSS controller_cosim

* power stage
Xphase    CK EN OFFA OFFB PA PB VIN_PHASE VSS nonoverlap
Xmatrix   VIN_MATRIX VOUT VSS PA PB OFFA OFFB switch_matrix

* sampling clock, one small buffer for three gate loads
Xckbuf    CKS CK VIN_CLOCK VSS sg13g2_buf_1

* sense path
Xmux      VOUT PAD_NOW PAD_PAST IN_NOW IN_PAST VNOW VPAST TRIMSEL OBSSEL VIN_SENSE VSS test_mux
Xnow      IN_NOW VNOW CKS VIN_SENSE VIN_SENSE VSS sample_hold
Xpast     IN_PAST VPAST CKS UPDATE VIN_SENSE VSS sample_hold
Xcompare  VPAST VNOW CKS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FIRE VIN_COMPARE VSS comparator

* wire loads
* The sense line runs from the output bus to the mux, about 200 um on Metal2.
Xw_sense  VOUT VSS cparasitic c=20f
* CK runs from its pin to the non-overlap generator and the sampling clock
* buffer, about 100 um on Metal2.
Xw_ck     CK   VSS cparasitic c=10f
Xw_cks    CKS  VSS cparasitic c=15f
Xw_en     EN   VSS cparasitic c=10f
Xw_update UPDATE VSS cparasitic c=10f
Xw_fire   FIRE VSS cparasitic c=8f
.ends amrhalfrail_core

* ---------------------------------------------------------------- IP
.subckt amrhalfrail VIN VOUT VSS CK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE2 MODE1 MODE0
+ PAD_NOW PAD_PAST TEST_OUT
Xcore VIN VIN VIN VIN VIN VIN VOUT VSS CK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE2 MODE1 MODE0
+ PAD_NOW PAD_PAST TEST_OUT amrhalfrail_core
.ends amrhalfrail
