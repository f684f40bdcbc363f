# controller: the mode synchroniser ticks too seldom at some loads and stops in freeze mode

The mode synchroniser is clocked by the falling edge of pas_count[1]. The count rises through 3 to 4 every fourth cycle, and an update that clears a count of 2, 3, 6 or 7 also gives that edge, but an update that clears a count of 4 or 5 gives none. When the comparator fires four cycles after each update, the burst ends at a count of 5 and the synchroniser ticks once in six cycles, so a mode change that needs two ticks takes up to twelve cycles. The design notes (section 6.2) give eight cycles, or nine. When updates come every second cycle the count never reaches 2 and the synchroniser does not tick at all. In normal mode with a positive dV that cannot happen, since the comparator cannot fire at an update edge. In freeze mode V_PAST is not taken at the updates, so FIRE can come in each cycle that starts with an update, and the mode pins are then ignored for as long as that pattern lasts.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the stand-in loop) shows both. At 120 uA the comparator fires at a count of 4, and a change from normal to observe took effect at the tenth rising edge after the pins changed. In freeze mode with FIRE forced high in each update cycle and low in the next, a change to normal had not taken effect after ten cycles, nor after the forty cycles that followed. It took effect once FIRE was released. The stand-in loop does not make that pattern by itself.

The checks stay in the logic bench, and the logic_bench row stays unmet until the controller is changed. A clock for the synchroniser that cannot be starved by the update clear, for example one that also ticks at every update, would bound the latency at the cost of some energy per update.
