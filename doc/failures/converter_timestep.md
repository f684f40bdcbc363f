# converter benches: "timestep too small" at random instants

In the second whole run of the configuration, three whole-converter runs stopped with "Timestep too small" at instants with nothing special in the loop (steady at ff_hot and 50 uA at 0.78 us, steady at tt and 20 uA at 5.8 us, start-up at ss_cold at 2.8 us, the last with the Gear method). The step fell to 3e-22 s, as it does when the matrix turns singular. Dynamic nodes of the comparator and the sampler sequencing float for part of a cycle. A 1 Tohm shunt on every node (.options rshunt=1e12) let the ff_hot run pass the same instant with trapezoidal integration, and it costs 0.6 pA at the output level, about 2 uV of droop on a held node over 32 cycles. The whole-converter benches now use it.
