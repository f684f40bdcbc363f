# controller: the mode synchroniser ticks too seldom at some loads and stops in freeze mode

The mode synchroniser is clocked by the falling edge of pas_count[1]. The count rises through 3 to 4 every fourth cycle, and an update that clears a count of 2, 3, 6 or 7 also gives that edge, but an update that clears a count of 4 or 5 gives none. When the comparator fires three or four cycles after each update, the burst ends at a count of 4 or 5 and the synchroniser ticks once in five or six cycles, so a mode change that needs two ticks takes up to twelve cycles. The design notes (section 6.2) gave eight cycles, or nine. When updates come every second cycle the count never reaches 2 and the synchroniser does not tick at all. In normal mode with a positive dV that cannot happen, since the comparator cannot fire at an update edge. In freeze mode V_PAST is not taken at the updates, so FIRE can come in each cycle that starts with an update, and the mode pins are then ignored for as long as that pattern lasts.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the real-number model) shows both. The table gives each mode change that missed the nine cycles.

| Change | Load | Cycles to take effect |
|---|---|---|
| 011 to 000 | 60 uA | 10 |
| 000 to 011 | 130 uA | 10 |
| 010 to 100 | 1 mA | 10 |
| 010 to 111 | 1 mA | 12, with updates every six cycles in freeze mode |
| 010 to 000, FIRE forced in each update cycle | 50 uA | none in the fifty cycles before FIRE was released |

The model does not make the last pattern by itself, so the bench forces the comparator's decision for that case. The mode took effect once FIRE was released.

Both synchroniser stages now run on the falling edge of pas_count[0], behind the same gate. Bit 0 falls at every rising edge that follows an odd count, whether that edge counts up or clears the counter, and stays low for two cycles at most, when two updates come in a row. The update of a mode change is forced at the next odd count instead of a count of three modulo four, so bit 0 falls at that edge and takes the new mode into mode_sync together with the update. A mode change then takes effect at the third to sixth rising edge, over 20,000 random changes of a scratch bench with FIRE at every density and in every update cycle, and the logic bench passes every latency check. Bit 0 is a register output, so the clear race of the upper bits no longer reaches the synchroniser. The gate sees twice as many clock edges as before, which costs about 4 fJ a cycle at tt, and the whole controller reads 0.275 pJ a cycle against 0.262 pJ with FIRE low (cosim-check window, OpenSTA on the synthesised netlist). With BURST_CYCLES of one, FIRE in every cycle of freeze mode would start an update at every edge and hold bit 0 low, so the bound needs bursts of two or more periods. A gate on the update pulse, which ticks at every update, was considered and not built: its enable would have to settle before the pulse rises, while a mode_meta change at the same rising edge comes later.
