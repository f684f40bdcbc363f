# ----------------------------------------------------------------
# clock_pins.sdc  constraints of the small gated-clock netlist
# ----------------------------------------------------------------
create_clock -name clk -period 50 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 2.0 -clock clk [get_ports {enable data}]
set_output_delay 5.0 -clock clk [all_outputs]
