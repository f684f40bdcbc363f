# comparator: trim threshold moved with the simulator time step

A staircase of the trim deck at tt, code 10000, read 16.0 mV with a 0.1 ns maximum step, 13.5 mV with 0.2 ns and 10.5 mV with 0.5 ns, with the trapezoidal method at reltol 1e-3. With 0.05 ns, or with reltol 1e-4, it read 16.0 mV again, so 0.1 ns is enough and a longer step misplaces the decision. The decision is over within 4 ns of the falling clock edge at every corner, so the deck now places breakpoints every 0.1 ns for 4.5 ns after the falling edge and allows 2 ns steps elsewhere. On the present comparator this read the same thresholds as 0.1 ns steps throughout, at tt, ss_cold and ff_hot to the 0.25 mV step of the staircase, in about 15 % less CPU time.
