# controller: UPDATE falls at the first rising edge after a reset released while CK is low

update_mark and update_taken both reset to zero, so UPDATE is high during reset. When reset is released while CK is low, the pulse lasts until the next rising edge, where update_mark turns, and UPDATE then falls just after CK rises. The V_PAST sampler tracks while CK and SAMPLE are both high, so it closes again for that moment and opens without its bottom-plate sequence. V_PAST keeps that pedestal until the next update, which can be up to 32 cycles later. A release while CK is high gives a whole pulse that ends after the falling edge, as intended.

The logic bench (`signoff sim signoff/amrhalfrail.toml logic --corner tt`, the controller's RTL in the real-number model) releases reset at random points of both clock phases, and its monitor of UPDATE falls found the fall after each of the twelve releases in the low phase. The RTL bench releases reset only while CK is high. The design notes (section 6.5) saw this fall in a scratch comparison. The reset bench finds every output known after every reset, so the fault is one of timing, not of unknown states.

update_taken is now a latch with reset (the kit's sg13g2_dllrq_1), transparent while the sequence clock is low. After a release while CK is low the latch is already transparent and takes the complement of update_mark at once, so UPDATE falls at the release, while CK is low, after V_PAST was held at the last falling edge in reset. The PAS interval counts from that edge. After a release while CK is high the sequence gate, enabled by the pulse during reset, keeps the latch closed until the falling edge, where UPDATE falls as before. The same latch was tried for energy and dropped because it changed UPDATE after such releases (failure note "a latch for update_taken changed UPDATE after some resets"), and that change is the fix here. Synthesis merged the reset of an inferred latch into its gate, which races at a release while CK is high, so the kit cell is placed directly under SYNTHESIS. The logic bench found no fall after any of its releases, and the RTL bench now releases a reset while CK is low and checks the next update 31 edges later.
