# controller: UPDATE falls at a rising edge when trim mode goes straight to freeze or constant density

In trim mode UPDATE is the decoded mode, so it stays high through the rising edge at which the synchroniser leaves trim mode. When the new mode is freeze or constant density, update_masked is already set from the falling edge before, and UPDATE falls just after CK rises. The V_PAST sampler tracks while CK and SAMPLE are both high, so it closes again for that moment and opens without its bottom-plate sequence while TRIMSEL is also switching the sampler inputs from the pads back to VOUT. On the way into freeze this runt sample becomes the frozen V_PAST.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the real-number model) changes between every pair of mode codes, and its monitor of UPDATE falls found thirteen such falls on a change from 100 to 001 and two on a change from 100 to 010. Every other change passed. The design notes (section 6.5) saw the same falls in a scratch comparison, and the RTL bench never made these two changes.

The check stays in the logic bench, and the logic_bench row stays unmet until the controller is changed. A remedy is for trim mode's UPDATE to end at the last falling edge in trim mode, from the mode that the next rising edge brings, as update_masked already does for the mask.
