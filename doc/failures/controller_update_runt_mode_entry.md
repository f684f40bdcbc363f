# controller: UPDATE fell in mid-cycle on entry to freeze or constant density

The synchronised mode changes just after a rising edge, at an edge of the quarter clock, and an update always starts at that rising edge too (the forced update of a mode change, or the update whose clear of the PAS counter makes the quarter edge). UPDATE was masked at the output by freeze and constant density decoded from mode_sync, so on entry to either mode it rose with the update pulse and fell when the mask arrived, while CK was still high. The V_PAST sampler then took a short sample in mid-cycle and held it, and in freeze mode that sample is the frozen V_PAST. The controller bench did not look at UPDATE between its sampling instants. A monitor of every UPDATE fall in the bench shows it on the entry to constant density at 18 us. In the synthesised netlist, simulated with the kit's cell models and 20 ps on every primitive, UPDATE fell 0.28 to 0.38 ns after the rising edge.

The mask is now a register, update_masked, taken at a falling edge from the mode that the next rising edge leaves in mode_sync. That is mode_meta when the two synchroniser stages differ and pas_count[1] is high, and mode_sync otherwise. It has its own clock gate on the inverted sequence clock, enabled only when that mode changes the mask, and the sequence gate ticks while the stages differ, so the mask is in place before the new mode acts. Every UPDATE pulse outside trim mode runs from a rising edge to just after the next falling edge, and the outputs are otherwise the same as before, cycle for cycle.

A mask taken from mode_meta at the rising edge of pas_count[1], behind a gate enabled by the stage difference, was tried first. It gave the same outputs in the RTL and cost 0.621 pJ a cycle against 0.639 pJ for the kept mask at ff_hot and 200 uA, but the netlist still cut UPDATE short. At an update that clears an odd count, pas_count[1] pulses high for a moment (failure note "bit 1 of the PAS counter races the update clear"), and when a mode change was on its way that pulse clocked the mask, so UPDATE fell 0.22 to 0.36 ns after the rising edge. Over 60,000 random cycles with random mode changes the netlist gave 78 such falls against 333 for the controller before the fix, and the kept mask gives none. Trim mode keeps its mid-cycle rise, which only starts tracking. A direct change from trim to freeze or constant density still ended UPDATE just after a rising edge, until the mask was made to gate trim mode's UPDATE too (failure note "UPDATE falls at a rising edge when trim mode goes straight to freeze or constant density").
