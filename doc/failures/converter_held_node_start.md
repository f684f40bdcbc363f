# converter benches: held nodes started far from the output

After the reset fix, the steady run at ss_cold and 200 uA still fired for the first 32 cycles. The hold capacitors of the two samplers float in the operating point and started near a rail, and one tracking phase at ss_cold settles only about 93 % of such a step (time constant about 9 ns), so V_PAST stayed tens of millivolts above V_NOW until the forced update. The steady, no-load and mode-change benches now start both held nodes at the output level by initial condition (benches/include/converter_phase_a.sp). The start-up bench keeps every node at 0 V. The same run then regulated from the first cycle (Vout/Vin 0.477, ripple 19.1 mV, schematic, signoff sim of steady at ss_cold).
