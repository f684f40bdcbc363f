# test_mux: observe mode stopped the loop under load

In observe mode the T-switches join each held node to its pad, so the pad and whatever hangs on it become the hold capacitance of V_NOW and V_PAST. The pad of V_PAST is charged only in update cycles, through the multiplexer, the sampler switch and the T-switch, and on entry to the mode both pads share their charge with the held nodes. V_PAST then lags far below the output, the comparator stops firing, and the load drains the output between forced bursts.

A scratch copy of the steady deck with MODE at 011 and the rig's 1 pF pads (`signoff sim` with the drawn front end, 200 uA) showed the following. At ss_cold no comparator burst came after the mode took effect, and VOUT fell from 0.51 V to 0.32 V in 1.5 us, lifted only by the forced burst every 32 cycles. At tt the entry pulled both held nodes from about 0.61 V to 0.48 V, the output fell to 0.497 V (0.414 VIN) before the first decision, and after 2 us the loop ran again with held nodes 10 to 25 mV away from VOUT and a lowest output near 0.45 VIN. The post script refused both runs for too few bursts. The real-number model's test multiplexer ignores OBSSEL, so the model shows observe mode regulating normally.

Each held node now drives its pad through a follower of its own, a PMOS-input five-transistor amplifier in unity feedback biased by OBSSEL, with a transmission gate on its output and the feedback taken at the pad. The held node sees one gate and no diffusion of the multiplexer, so no pad charge or pad leakage reaches a hold capacitor. The observe bench (entry into observe mode at 200 uA after the loop settles, front end extracted) reads 0.4746, 0.4608 and 0.4781 VIN in observe mode at tt, ss_cold and ff_hot, with 7, 6 and 9 comparator-fired bursts. Each pad shows its held node's mean over the cycle, including the comparator's kick of about 28 mV in the evaluation half, so it sits 8 to 21 mV above the sampled value (observe_pad_error, missed at ff_hot with 20.5 mV against 20 mV). The real-number model's multiplexer still ignores OBSSEL, which matches the buffered held nodes but leaves the pads undriven in the model.
