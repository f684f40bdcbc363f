# controller: UPDATE falls at a rising edge when trim mode goes straight to freeze or constant density

In trim mode UPDATE is the decoded mode, so it stays high through the rising edge at which the synchroniser leaves trim mode. When the new mode is freeze or constant density, update_masked is already set from the falling edge before, and UPDATE falls just after CK rises. The V_PAST sampler tracks while CK and SAMPLE are both high, so it closes again for that moment and opens without its bottom-plate sequence while TRIMSEL is also switching the sampler inputs from the pads back to VOUT. On the way into freeze this runt sample becomes the frozen V_PAST.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the real-number model) changes between every pair of mode codes, and its monitor of UPDATE falls found thirteen such falls on a change from 100 to 001 and two on a change from 100 to 010. Every other change passed. The design notes (section 6.5) saw the same falls in a scratch comparison, and the RTL bench never made these two changes.

UPDATE is now (trim_mode or update_pulse) and not update_masked, so the mask register ends trim mode's UPDATE as well. update_masked is taken at the last falling edge in trim mode from the mode that the next rising edge brings, so UPDATE falls just after that edge, while CK is low, and V_PAST holds the pad level with its normal bottom-plate sequence. A change from trim to a mode that takes updates leaves the mask clear, and UPDATE stays high into the forced update's pulse as before. The mask condition follows the synchroniser's new clock (failure note "the mode synchroniser ticks too seldom at some loads and stops in freeze mode"), which makes it exact in trim mode: the stages differ and pas_count[0] is high exactly when the next rising edge changes the mode. With the condition on pas_count[1] of the old clock, a change waiting at a count of two would have ended UPDATE one cycle early. The logic bench found no UPDATE fall while CK was high after the change, and the RTL bench now changes from trim to freeze and to constant density and checks UPDATE at the last trim edge and after it.
