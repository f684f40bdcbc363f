# sample_hold: V_PAST droop far above 1 mV at ff_hot

benches/droop.sp at ff_hot on the schematic gave 17.8 mV of droop over 32 cycles with a 200 fF hold capacitor. Doubling the capacitor to 400 fF and lengthening the input switch to 0.3 um brought it to 9.5 mV, so the loss is a charge of roughly constant size per cycle and not leakage of the input switch. The comparator kickback moves the held node by about 60 mV during each evaluation, and the charge is most likely lost through the input pair. The row is still missed; the next steps are a smaller input pair, a kickback-cancelling cross-coupled capacitor pair and a check of gate current in the kit's PSP model.
