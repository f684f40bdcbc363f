# comparator: main pair and fixed segment without source switches

The source switches of the main pair and the fixed segment (xswp, xswn and xswf, halves a and b) were removed, and both branches are sourced from tail. The trim segments and the x segment keep their switches, so every segment still drains to p1 at every code. The aim was a faster decision and fewer stiff source nodes. The drawn cell passes DRC and LVS, and its area fell from 3003 to 2858 um2 and its wiring from 302 to 285 fF (`signoff run` of the comparator configuration).

The next table compares the cell with the earlier one, which had a source switch on every branch. Every figure is from the extraction, at code 10001 for the new cell and 01101 for the earlier one. The decision times 2 mV from dV and the energy come from the decision bench, the dV over corners from the drift staircase and the range and steps from staircases of the trim deck at tt.

| Figure                                  | Switch on every branch   | Main pair and fixed segment unswitched |
|-----------------------------------------|--------------------------|----------------------------------------|
| cmp_decision tt, ss_cold, ff_hot (ns)   | 1.54, 3.75, 0.96         | 1.41, 3.45, 0.88                       |
| decision 2 mV from dV, same (ns)        | 1.72, 4.45, 1.06         | 1.60, 4.15, 1.00                       |
| comparator energy tt (pJ)               | 0.282                    | 0.270                                  |
| drift staircase tt, ss_cold, ff_hot (mV)| 16.0, 15.0, 15.5         | 15.0, 18.0, 12.5                       |
| nominal code                            | 01101                    | 10001                                  |
| trim range at tt (mV)                   | below -12 to above 42    | -11.0 to 35.0                          |
| step near the nominal code (mV)         | 2.0 to 2.75              | 1.25 to 1.75                           |
| trim bench, worst error, 30 samples (mV)| 1.5                      | 1.05                                   |
| dV before trim, sigma (mV)              | 4.01                     | 3.48                                   |
| inputrange wrong decisions tt, ss_cold, ff_hot | 1, 2, 2           | 2, 2, 2                                |

The main pair now takes a larger share of the tail current, so each trim code moves dV less. The nominal code moved from 01101, which now reads 8.75 mV, to 10001 at 14.65 mV. The step near the nominal code meets the 1.7 mV of the architecture, but the range ends 5 mV short of the planned +40 mV.

The decision time improves but still misses 4 ns at ss_cold, by 0.15 ns. Two figures got worse. dV spreads 5.5 mV over the corners, outside the 13.6 to 17.2 mV that the architecture plans, and at tt the decision at 0.1 VIN with V_PAST 15 mV below V_NOW now fires, as it already did at ff_hot.

The switches were there so that every branch saw the same drop. Now the trim segments see the drop of their switches and the main pair and fixed segment do not, and that is the only change to the branches. How the drop moves dV over the corners was not separated by a run. dV rises at ss_cold, where a weaker switch would take current from the trim segments and lower it, so the balance of p1 and p2 during the evaluation, which the p2 drain dummy was sized for, may have moved as well.

Two trials on copies of the drawn cell, each through DRC, LVS and extraction, separate the causes. With every trim switch at 1.2 times its segment width instead of 0.6, the drift staircase at code 10001 read 16.0, 19.0 and 14.0 mV at tt, ss_cold and ff_hot, so the drop of the trim switches is not the main cause, and cmp_decision at ss_cold rose to 3.52 ns. A wider p2 drain dummy restores the spread, as the next table shows (drift staircase at code 10001 and cmp_decision at ss_cold).

| p2 drain dummy | tt (mV) | ss_cold (mV) | ff_hot (mV) | cmp_decision ss_cold (ns) |
|----------------|---------|--------------|-------------|---------------------------|
| 6.2 um         | 15.0    | 18.0         | 12.5        | 3.45                      |
| 9.2 um         | 19.0    | 21.0         | 18.0        | 3.53                      |
| 12.4 um        | 22.5    | 23.5         | 23.5        | 3.65                      |

With 12.4 um the decision bench read 4.44 ns at ss_cold and 1.65 ns at tt, so the gain in decision time is lost, and the trim range moved to -4 mV at 00000 and above 42 mV at 11111. The dummy that restores dV over the corners also takes back the faster decision, so removing the main-pair switches alone does not close the decision_time row. The change was not taken into the product: it misses decision_time as well, spreads dV over the corners and adds a wrong decision at tt. The comparator keeps a source switch on every branch, nominal code 01101.
