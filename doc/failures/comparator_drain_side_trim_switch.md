# comparator: trim segments switched on the drain side

To remove the floating source nodes of unused trim segments, every branch of the input array was sourced from tail, and each trim segment reached p1 through a PMOS switch on its drain side, gated by its trimb line and 0.6 times the segment width as the source switches had been. The main pair and the fixed segment had no switch, and the x segment was removed. The drawn cell passed DRC and LVS, and cmp_decision on the extraction read 1.36, 3.24 and 0.86 ns at tt, ss_cold and ff_hot, against 1.54, 3.75 and 0.96 ns with the source switches. The decision bench at tt read 1.56 ns and 0.263 pJ, against 1.72 ns and 0.282 pJ.

The trim stopped working. Staircases of the trim deck on the extraction at tt gave the dV of the next table, so no code reaches 15 mV and dv_nominal at code 01101 read -8.75 mV.

| Code  | Source switches (mV) | Drain switches (mV) |
|-------|----------------------|---------------------|
| 00000 | below -12            | -9.75               |
| 01000 | not run              | -8.50               |
| 01101 | 16.75                | -8.75               |
| 10000 | 23.00                | -2.75               |
| 11000 | not run              | -1.25               |
| 11111 | above 42             | -1.75               |

The schematic shows the same. With the held inputs driven from ideal sources at 0.48 VIN, dV fell from -6.0 mV at 00000 to -19.1 mV at 01101, where the schematic with source switches reads -9.7 and 20.9 mV. With 0.13 um segment devices and switches of a quarter of the segment width, dV rose from 1.7 to 6.3 mV over the same codes, about 0.35 mV a code.

A drain-side switch puts the drain node of every enabled segment on p1. The PMOS switch conducts once that node is a threshold above its grounded gate, and from then on the node follows p1 up to the decision. An enabled segment therefore loads p1 with its drain junctions, the channel of its switch and the switch junctions along with its current, and both scale with the segment width, so the slope of p1 hardly changes with the code. With source switches every segment drains to p1 at every code, the capacitance of p1 does not depend on the code, and only the current does.

No fix was found with the switch on the drain side. The source switches are kept, and the input_range row stays open. On the tt extraction of the source-switched cell, drift reads 16.0 mV at 01101 and inputrange one wrong decision, at 0 V. The drain node of an enabled segment would need far less capacitance per unit of current than p1 carries, for example a series stack whose node between input device and switch has no contact, which the layout generator does not draw. Another way is to keep the source switches and short the source node of each unused segment to p1 through a small switch on its TRIM bit, so that no node floats and the drains stay on p1 at every code. A first schematic trial of such ties (0.3 um on segment 4, 0.15 um elsewhere, x segment removed, ideal held inputs) read 57.8 mV at 11111, as without them, but -38.3 mV at 01101 against 20.9 mV, a shift that is not understood yet, so the segments would need new sizes and a layout before that way can be judged.

A second trial kept the part that did not touch the trim: the main pair and the fixed segment sourced from tail without a switch, the trim and x segments with theirs. It decided faster but still missed 4 ns at ss_cold and spread dV over the corners, so it was not taken either (failure note "comparator: main pair and fixed segment without source switches").
