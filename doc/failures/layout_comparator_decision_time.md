# layout: drawn comparator decides three times slower than its schematic

After the wiring was balanced, the extracted comparator took 5.33 ns at tt and 10.41 ns at ss_cold from CK falling to FIRE in benches/cmp_decision.sp (signoff run of signoff/comparator.toml), against 1.66 and 3.35 ns on the schematic and the 4 ns limit. The input pair was drawn from 0.15 um fingers and ran about 130 um in one row, so p1 and p2 carried 46 and 51 fF of wire. Setting the wire capacitance of one group of nets to zero in the extracted netlist at ss_cold (plain ngspice) gave the share of each group: the clock delay nodes 2.8 ns, the latch and SR latch nodes 2 ns, p1 and p2 2 ns, the source nodes 0.6 ns.

The cell was redrawn in three steps, each measured the same way.

| Step | ss_cold decision (ns) | Area (um2) |
|---|---|---|
| First drawing | 10.41 | 7811 |
| Pair of 0.6 um fingers, pins at their drivers, ckd riser in the middle | 8.72 | 4280 |
| Two-stage clock delay of 0.13 um devices instead of four long-channel stages | 6.36 | 4169 |
| Read inverters, SR latch and output inverter sized for their wire | 4.79 | 3894 |
| Tail of 2.4 um, then 3.6 um | 4.28, then 4.20 | 3975 |
| SR latch of 1.2 um devices without the dummy load on q | 3.77 | 3975 |
| Switches beside their segments, larger x segment, balanced p1 and p2 | 4.00 | 3910 |
| Read inverter NMOS of 0.9 um, SR latch split beside the read inverters, trim lines sharing tracks | 3.78 | 3023 |
| Held-input tracks behind the static tracks | 3.75 | 3003 |

The four long-channel inverters that delayed the evaluation took 1.3 ns at ss_cold once each node carried about 10 fF. Two short-channel stages put the falling ckd edge 35 to 52 ps after the bottom plates of the samplers are grounded again (bot_on at half supply, decision bench decks at tt, ss_cold and ff_hot), which is less margin than the schematic had.
