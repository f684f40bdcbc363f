# controller: 0.73 pJ per cycle with latch clock gates

The first controller clocked both mode synchroniser stages at full rate behind a latch-and-AND gate mapped by Yosys to sg13g2_dlhq_1 and an AND, with a synchronous PAS counter whose upper bits were gated by bit 0. OpenSTA on its netlist gave 0.73 pJ per cycle at tt with FIRE low, over an Icarus run of the wrapper, against a 0.4 pJ budget. Each latch gate pin toggled every cycle at about 45 fJ, each free-running flip-flop counted about 54 fJ, and the gated counter's enable toggled the gate every cycle. The gate is now the kit's sg13g2_lgcp_1, the PAS counter ripples above bit 0, and the mode synchroniser runs on a clock that ticks once in four cycles, so only bit 0 sees every clock. The cosim_check run then gave 0.390 pJ per cycle at tt over one PAS period.
