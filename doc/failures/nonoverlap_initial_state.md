# nonoverlap: phase B at time zero and a stalled operating point

In benches/deadtime.sp at tt the first dead-time measures paired the wrong edges, because the transient began in phase B: CK started low, the enable latch was closed and the operating point had left it holding EN high. At ss_cold and in benches/rout.sp at tt the operating point failed ("timestep too small", reported at node en), since the NOR latch closed through the switch gates has more than one solution. CK now starts high, so the enable latch is transparent from the start, and both benches set PA, PB, OFFA, OFFB and the latch node to phase A by initial conditions. A 20 fF wire load on EN and on CK was added in the benches. The deadtime runs at tt and ff_hot then completed with every measure found.
