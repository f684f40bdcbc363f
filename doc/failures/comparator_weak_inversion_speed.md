# comparator: weak-inversion tail too slow at ss_cold

With a 0.5 um by 0.5 um tail the input pair stayed near weak inversion, but the decision took 7.4 ns at ss_cold and 3.5 ns at tt in quick runs of the comparator alone with a 1 mV staircase. The drain nodes must rise to the threshold of the cross-coupled PMOS before the latch engages, and the current density of weak inversion charges them too slowly at 1.08 V and 0 C. The tail is now a 1 um switch and the cross-coupled PMOS have their n-wells tied to their sources. benches/decision.sp then gave 3.54 ns at ss_cold. The pair runs in moderate inversion, so dV no longer follows kT/q across corners; this is listed as unmet rather than fixed.
