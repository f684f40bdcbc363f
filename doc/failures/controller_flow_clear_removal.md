# controller flow: removal violations on the counter clear from update_mark

With the rippled bits of the PAS counter declared as generated clocks, OpenSTA on the synthesised netlist (slow Liberty, propagated clocks, 5 % derate) reported removal slack of -0.52 ns on the clear of pas_count[4] and -0.16 ns on pas_count[3]. The clear is released when the update pulse ends, and the pulse can end at a rising edge through update_mark, while the ripple clocks of bits 3 and 4 arrive 1.1 to 1.6 ns after the same edge through the counter. The pulse ends at a rising edge only after a reset released while CK is low. The counter is then zero and bit 0 rises, so no bit from 1 to 4 is clocked at that edge. flow/controller.sdc therefore declares the path from update_mark to the clears of bits 1 to 4 false, with that reason beside it. The release by update_taken at the falling edge is still timed, with 24.6 ns of removal slack on the routed netlist at the slow corner.
