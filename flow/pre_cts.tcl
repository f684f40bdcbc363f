# ----------------------------------------------------------------
# pre_cts.tcl  clock nets left without a tree
# ----------------------------------------------------------------
# Every clock net of the controller has six sinks or fewer within a few
# tens of micrometres. A tree adds buffers that switch with the clock,
# about 0.2 pJ a cycle at tt on clk alone, near the energy of the whole
# controller, so each net is routed as it is.
set clock_nets {}
foreach pin [get_pins -hierarchical */CLK] {
    lappend clock_nets [get_full_name [get_nets -of_objects $pin]]
}
set_cts_config -skip_nets [lsort -unique $clock_nets]
