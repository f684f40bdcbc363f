# sample_hold: V_PAST droop far above 1 mV at ff_hot

benches/droop.sp at ff_hot on the schematic gave 17.8 mV of droop over 32 cycles with a 200 fF hold capacitor. Doubling the capacitor to 400 fF and lengthening the input switch to 0.3 um brought it to 9.5 mV, so the loss is a charge of roughly constant size per cycle and not leakage of the input switch. The comparator kickback moves the held node by about 60 mV during each evaluation, but it returns the charge it borrows: with HELD_PAST disconnected from the test multiplexer a plain ngspice run at ff_hot lost only 0.04 mV over four cycles. The loss was subthreshold current through the held-node T-switch of the test multiplexer, and its fix is described with that block. signoff sim droop then gave 0.31 mV at ff_hot on the schematic.
