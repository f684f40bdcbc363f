# switch_matrix: two-step gate drive stretching the dead time

With the two-step gate drive in its first form, the delayed phase PAD came from two 0.15 um / 0.6 um inverters, so the first step of each full-swing gate lasted about 1.3 ns at ss_cold, and the top-gate pull-down to VOUT started at once. benches/deadtime.sp (schematic, plain ngspice) gave 0.40 to 1.31 ns at tt and up to 2.22 ns at ss_cold against the 2 ns limit. Two things stretched it. The bottom-to-VOUT NMOS counts as off as soon as its gate falls within 0.25 V of VOUT, early in the first step, while OFFA and OFFB wait for the second step, so the whole first step lands in the dead time of the bottom node. The top NMOS turned off a full first step before the others, so its node waited as long. The pull-down of the top gate now waits for the delayed phase like the full-swing gates, and the delay stages are 0.4 um long. The same deck then gave 0.48 to 1.25 ns at tt and 0.71 to 1.88 ns at ss_cold. A shorter first step (0.3 um stages) brought ss_cold to 1.79 ns but raised the energy at tt from 3.12 to 3.28 pJ, since the gates end the first step farther from VOUT.
