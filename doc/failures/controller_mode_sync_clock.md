# controller: the mode synchroniser ticks too seldom at some loads and stops in freeze mode

The mode synchroniser is clocked by the falling edge of pas_count[1]. The count rises through 3 to 4 every fourth cycle, and an update that clears a count of 2, 3, 6 or 7 also gives that edge, but an update that clears a count of 4 or 5 gives none. When the comparator fires three or four cycles after each update, the burst ends at a count of 4 or 5 and the synchroniser ticks once in five or six cycles, so a mode change that needs two ticks takes up to twelve cycles. The design notes (section 6.2) give eight cycles, or nine. When updates come every second cycle the count never reaches 2 and the synchroniser does not tick at all. In normal mode with a positive dV that cannot happen, since the comparator cannot fire at an update edge. In freeze mode V_PAST is not taken at the updates, so FIRE can come in each cycle that starts with an update, and the mode pins are then ignored for as long as that pattern lasts.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the real-number model) shows both. The table gives each mode change that missed the nine cycles.

| Change | Load | Cycles to take effect |
|---|---|---|
| 011 to 000 | 60 uA | 10 |
| 000 to 011 | 130 uA | 10 |
| 010 to 100 | 1 mA | 10 |
| 010 to 111 | 1 mA | 12, with updates every six cycles in freeze mode |
| 010 to 000, FIRE forced in each update cycle | 50 uA | none in the fifty cycles before FIRE was released |

The model does not make the last pattern by itself, so the bench forces the comparator's decision for that case. The mode took effect once FIRE was released.

The checks stay in the logic bench, and the logic_bench row stays unmet until the controller is changed. A clock for the synchroniser that the update clear cannot starve, for example one that also ticks at every update, would bound the latency at the cost of some energy per update.
