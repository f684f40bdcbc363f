# nonoverlap: current-starved delay stages that lost D

To cut the clocked energy, the delay D was first built from two current-starved inverters, each with a minimum-size switching pair and a long starving device (0.15 um wide, 8 um to 40 um long) whose gate sat on a rail, so that no long gate is switched. With the starving device at the rail side, benches/deadtime.sp at tt (schematic, plain ngspice) gave a D of only 0.55 to 0.64 ns for 8 um to 14 um: the node between the two devices, charged to the rail while the stage is off, shared its charge with the output the moment the switching device closed, and the output jumped half-way at once. With the starving device moved next to the output, CKD never fell within the half period. Its channel, held on by the rail on its gate, became a gate capacitance of several fF on the output that moves with it, so the output was kicked to -0.7 V by the falling CK and then charged far too slowly, and that capacitance costs as much energy as a switched long gate. D is now set by two self-loaded long-channel stages (0.15 um / 4 um), the second one clocked, with a clocked square-up behind them, and no stage sees a slow input while both of its halves are enabled.
