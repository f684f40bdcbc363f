# test_mux: held-node T-switch drained V_PAST at ff_hot

benches/droop.sp at ff_hot on the schematic lost 9.5 mV of V_PAST over 32 cycles with a 400 fF hold capacitor, against a limit of 1 mV. A plain ngspice run of the same deck at ff_hot showed 1.19 mV of loss over four cycles, and 0.04 mV once HELD_PAST was disconnected from the test multiplexer, so the charge left through the T-switch and not through the comparator. The middle node of the T-switch was shunted to VSS, so the held-side NMOS stood with its gate at its source and about 0.6 V across it, and at ff and 70 C its subthreshold current was about 2.4 nA. The middle node is now shunted to VOUT by a transmission gate, so the held-side devices see only the difference between V_PAST and VOUT and a gate well below both terminals. signoff sim droop then gave 0.31 mV at ff_hot and 0.004 mV at ss_cold on the schematic.
