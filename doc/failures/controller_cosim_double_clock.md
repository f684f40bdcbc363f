# controller: every clock edge counted twice under d_cosim

In the first run of benches/include/cosim_check.sp (scratch copy, tt, 1.2 V) the PAS updates came every 16 cycles and the forced burst lasted two cycles, half of what the Icarus testbench gives. The VCD showed clk going from 0 to X to 1 at each rising edge, because adc_bridge reports X while the input is between its 0.35 V and 0.75 V thresholds, and Verilog counts both 0 to X and X to 1 as a posedge. rtl/controller_cosim.sv now holds each input at its last 0 or 1 and passes only known values to the controller, which gives the bridge a hysteresis band. The same deck then printed pas_cycles = 32, burst_cycles = 4.00 and update_cycles = 1.00.
