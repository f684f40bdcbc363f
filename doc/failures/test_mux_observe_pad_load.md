# test_mux: observe mode stopped the loop under load

In observe mode the T-switches join each held node to its pad, so the pad and whatever hangs on it become the hold capacitance of V_NOW and V_PAST. The pad of V_PAST is charged only in update cycles, through the multiplexer, the sampler switch and the T-switch, and on entry to the mode both pads share their charge with the held nodes. V_PAST then lags far below the output, the comparator stops firing, and the load drains the output between forced bursts.

A scratch copy of the steady deck with MODE at 011 and the rig's 1 pF pads (`signoff sim` with the drawn front end, 200 uA) showed the following. At ss_cold no comparator burst came after the mode took effect, and VOUT fell from 0.51 V to 0.32 V in 1.5 us, lifted only by the forced burst every 32 cycles. At tt the entry pulled both held nodes from about 0.61 V to 0.48 V, the output fell to 0.497 V (0.414 VIN) before the first decision, and after 2 us the loop ran again with held nodes 10 to 25 mV away from VOUT and a lowest output near 0.45 VIN. The post script refused both runs for too few bursts. The real-number model's test multiplexer ignores OBSSEL, so the model shows observe mode regulating normally.

Not fixed. The held nodes need a buffer of their own towards the pads, for example a small follower for each node enabled by OBSSEL, with the T-switch on its output, so that no pad charge reaches a hold capacitor. Until then observe mode is valid only with the loop frozen or without load, and the model's multiplexer should load the held nodes with the pads in that mode.
