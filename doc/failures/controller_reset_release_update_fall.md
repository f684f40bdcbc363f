# controller: UPDATE falls at the first rising edge after a reset released while CK is low

update_mark and update_taken both reset to zero, so UPDATE is high during reset. When reset is released while CK is low, the pulse lasts until the next rising edge, where update_mark turns, and UPDATE then falls just after CK rises. The V_PAST sampler tracks while CK and SAMPLE are both high, so it closes again for that moment and opens without its bottom-plate sequence. V_PAST keeps that pedestal until the next update, which can be up to 32 cycles later. A release while CK is high gives a whole pulse that ends after the falling edge, as intended.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the real-number model) releases reset at random points of both clock phases, and its monitor of UPDATE falls found the fall after each of the twelve releases in the low phase. The RTL bench releases reset only while CK is high. The design notes (section 6.5) saw this fall in a scratch comparison. The reset bench finds every output known after every reset, so the fault is one of timing, not of unknown states.

The check stays in the logic bench, and the logic_bench row stays unmet until the controller is changed. The reset's update pulse needs to end at a falling edge in either phase of release.
