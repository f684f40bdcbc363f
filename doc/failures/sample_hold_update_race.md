# sample_hold: the update strobe raced the hold sequence

The first cut used SAMPLE (the controller's UPDATE) in the bottom-plate gate and in the input-switch gate. In operation UPDATE falls about 0.3 ns after the falling CK edge, while the input switch of the V_PAST sampler is still opening, and its fall re-grounded the bottom plate tens of ps after the switch opened. The droop deck and the trim deck never showed this, because they held the strobe high or dropped it 1.2 ns late. SAMPLE now only gates the head of the clock chain, and its fall reaches that gate through two long-channel inverters, 2.4 ns (ff_hot) to 3.1 ns (ss_cold) after the falling edge, when CK has closed the gate. Both decks drive the strobe with the operating timing through a sg13g2_buf_2.
