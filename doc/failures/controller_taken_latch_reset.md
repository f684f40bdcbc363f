# controller: a latch for update_taken changed UPDATE after some resets

update_taken was tried as a latch, transparent while the sequence clock is low, in place of the flip-flop on its falling edge. The latch needs no falling edge, so the sequence gate would tick only for bursts and update starts, and the synthesised netlist (sg13g2_dlhq_1) read 0.560 pJ a cycle against 0.576 pJ at ff_hot and 200 uA, from the inputs of the steady run replayed into the RTL. It failed the comparison with the previous controller. When reset is released while the clock is low the latch opens at once, so UPDATE fell at the release instead of at the next rising edge. The flip-flop stayed then. A fall at the next rising edge was later found to reopen the V_PAST sampler (failure note "UPDATE falls at the first rising edge after a reset released while CK is low"), so the latch, now the kit's sg13g2_dllrq_1 with its own reset pin, replaced the flip-flop for that reason.
