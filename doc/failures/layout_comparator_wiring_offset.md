# layout: comparator offset moved by unequal wiring on x1, x2, p1 and p2

The first drawing of the comparator put each net on its own track in one long row, with the NMOS and PMOS groups far apart. On the extraction FIRE never rose in benches/cmp_decision.sp at any corner, although INP exceeded INN by 60 mV. A staircase of the same deck in plain ngspice at tt gave dV of 46 mV on the extraction against about 28 mV on the schematic, and a later form gave 56 mV. The extracted netlist, edited one group of nets at a time, located it. Removing the wiring of x1 and x2 alone moved dV by 14 mV, and adding 1 fF to x1 moved it by about 9 mV, so the latch nodes had to match to a fraction of a femtofarad. Much of the imbalance was the ckd gate lines of the reset devices running beside the longer gate line of x2. The latch core and the input pair are now drawn as mirrored halves with the right half flipped, x1 and x2 share one track and so do p1 and p2, ckd runs nearest the row so that its gate lines stay short, and the p1 and p2 risers pass in the middle of the pair above the middle of the core. With wiring made exactly equal on x1, x2, p1, p2, sp, sn, INP and INN in the netlist, dV moved by only 2 mV, so what remains is the added capacitance itself and not its imbalance.
