# controller flow: the clock tree took more energy than the controller

The first routed controller, built by the kit's OpenROAD flow with the platform's clock tree settings and CTS_CLUSTER_SIZE = 8, took 0.638 pJ a cycle at tt over one PAS period of a ``make cosim-check`` run, against 0.262 pJ for the synthesised netlist (``python3 -m tools.power`` with the routed SPEF). The tree builder had put 35 buffers on clock nets of one to six sinks. It treated the sequence gate as a macro sink and gave it a root and a leaf buffer on clk, and the branch to bit 0 of the counter got three delay buffers and three tree buffers of its own to match the gate's insertion delay. Each divided clock got a tree as well, and two dummy loads sat on the sequence clock and the inverted bit 1. The eight buffers on clk alone took about 4 uW, 0.2 pJ a cycle, since they switch with every clock. Without insertion-delay matching and dummy loads the builder still placed 21 buffers. The clock nets of the controller span a few tens of micrometres, so flow/pre_cts.tcl now passes every net that reaches a clock pin to set_cts_config -skip_nets, and no tree is built. The routed controller then took 0.289 pJ a cycle, and 0.280 pJ with area mapping and without port buffers (flow/config.mk), with a worst hold slack of 0.16 ns at the fast corner.
