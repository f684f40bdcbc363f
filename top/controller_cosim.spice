* ----------------------------------------------------------------
* controller_cosim.spice  controller in d_cosim with kit buffers
* ----------------------------------------------------------------
.subckt controller_cosim CK RST_N FIRE MODE2 MODE1 MODE0 EN UPDATE TRIMSEL OBSSEL TEST_OUT VIN VSS

* ---------------------------------------------------------------- inputs
* Thresholds hold over VIN = 1.08 to 1.32 V: below 0.35 V is low, above
* 0.75 V is high.
Ainputs [%vd(CK VSS) %vd(RST_N VSS) %vd(FIRE VSS) %vd(MODE2 VSS) %vd(MODE1 VSS) %vd(MODE0 VSS)]
+ [clk_d rst_n_d fire_d mode2_d mode1_d mode0_d] controller_input
.model controller_input adc_bridge in_low=0.35 in_high=0.75 rise_delay=100p fall_delay=100p

* ---------------------------------------------------------------- logic
* Ports map in declaration order, inputs then outputs, vectors MSB first.
Alogic [clk_d rst_n_d fire_d mode2_d mode1_d mode0_d] [en_d update_d trimsel_d obssel_d test_out_d] controller_logic
.model controller_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller.vvp"]

* ---------------------------------------------------------------- outputs
Aoutputs [en_d update_d trimsel_d obssel_d test_out_d] [en_a update_a trimsel_a obssel_a test_out_a] controller_output
.model controller_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* kit buffers give the analog blocks real edges from VIN
Xbuf_en       EN       en_a       VIN VSS sg13g2_buf_2
Xbuf_update   UPDATE   update_a   VIN VSS sg13g2_buf_2
Xbuf_trimsel  TRIMSEL  trimsel_a  VIN VSS sg13g2_buf_2
Xbuf_obssel   OBSSEL   obssel_a   VIN VSS sg13g2_buf_2
Xbuf_test_out TEST_OUT test_out_a VIN VSS sg13g2_buf_2
.ends controller_cosim
