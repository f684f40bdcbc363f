# controller: bit 1 of the PAS counter races the update clear

A gate-level simulation of build/controller.syn.v with the kit's Verilog cell models (timing checks removed, 20 ps on every primitive), run from a scratch bench against the RTL with random FIRE, MODE and reset, differed from the RTL around some mode changes. At an update that clears an odd count, bit 0 falls at the same rising edge, and its falling edge clocks bit 1 before the update clear reaches bit 1. pas_count[1] then pulses high until the clear lands, and its complement, the clock of the mode synchroniser, gives an extra rising edge. The netlist took MODE into mode_meta one quarter period earlier than the RTL, and when mode_sync then turned to freeze in the cycle of an update, the netlist masked that UPDATE pulse and the RTL did not. The netlist of the strobe controller (design notes, section 6.2) shows the same differences at the same instants, since its strobe cleared the counter with the same delay. The race is open. Bits 1 to 4 could ripple on rising edges and count down, so that no counter edge comes at an update, at the cost of new count decodes.

The update mask of freeze and constant density follows the mode that the RTL leaves in mode_sync, which the race does not change. Where the netlist takes the new mode one quarter period early, a pulse on the way into freeze or constant density is therefore a whole update, and the forced update on the way out of them stays masked, so V_PAST keeps its frozen value until the next update. In a gate-level comparison of 60,000 random cycles against the controller with the old output mask, every difference came within 400 ns of such an early mode change, and the new netlist cut no UPDATE pulse short, where the old mask cut 333. A mask clocked by pas_count[1] itself was tried, and the race cut UPDATE short through it (failure note "UPDATE fell in mid-cycle on entry to freeze or constant density"). The mode synchroniser now runs on the falling edge of pas_count[0], a register output (failure note "the mode synchroniser ticks too seldom at some loads and stops in freeze mode"), so the race no longer reaches the mode stages. Bit 1 still pulses at such an update and can clock bit 2 before the clear lands, which the clear then undoes. In a gate-level comparison of the new netlist against its RTL, 120,000 random cycles with about 800 mode changes gave the same outputs at every falling edge and D after it.
