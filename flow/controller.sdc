# ----------------------------------------------------------------
# controller.sdc  clocks, ports and exceptions of the controller
# ----------------------------------------------------------------
current_design controller

# ---------------------------------------------------------------- clock
create_clock -name clk -period 50 [get_ports clk]

# ---------------------------------------------------------------- ripple clocks
# Bits 1 to 4 of the PAS counter are clocked by the inverted bit below, and
# the mode gate by the inverted bit 0, like bit 1. Each divided clock is placed on the
# clock pins that it reaches, since the inverters between them are data
# too and the tree step may clone them.
proc counter_register {bit} {
    return [get_cells "pas_count\\\[$bit\\\]\$_DFF_PN0_"]
}

proc clock_pin {cell} {
    return [get_pins -of_objects $cell -filter "name == CLK"]
}

create_generated_clock -name pas_clock_1 -master_clock clk -divide_by 2 \
    -source [clock_pin [counter_register 0]] \
    [list [clock_pin [counter_register 1]] [clock_pin [get_cells mode_gate.kit_gate]]]
create_generated_clock -name pas_clock_2 -master_clock pas_clock_1 -divide_by 2 \
    -source [clock_pin [counter_register 1]] [clock_pin [counter_register 2]]
create_generated_clock -name pas_clock_3 -master_clock pas_clock_2 -divide_by 2 \
    -source [clock_pin [counter_register 2]] [clock_pin [counter_register 3]]
create_generated_clock -name pas_clock_4 -master_clock pas_clock_3 -divide_by 2 \
    -source [clock_pin [counter_register 3]] [clock_pin [counter_register 4]]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# FIRE is latched by the comparator up to 4.5 ns after the falling edge.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports fire]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports fire]

set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# MODE enters through the two-stage synchroniser and its gate, and RST_N
# is released in either clock phase, which the RTL bench covers. Both are
# asynchronous and keep a bound of half a period.
set_input_delay -clock clk 0.0 [get_ports {mode[*] rst_n}]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports {mode[*] rst_n}]
set_false_path -hold -from [get_ports {mode[*] rst_n}]

# ---------------------------------------------------------------- counter clear
# The update pulse ends at a rising edge only when reset was released while
# the clock was low. The counter is then zero and bit 0 rises, so no ripple
# edge reaches bits 1 to 4 there. A clear released by update_mark is
# therefore never checked against a ripple edge. The release by
# update_taken at the falling edge stays timed.
set_false_path -from [get_cells {update_mark$_DFF_PN0_}] \
    -to [get_pins -of_objects [get_cells {pas_count[*]$_DFF_PN0_}] -filter "name == RESET_B"]
