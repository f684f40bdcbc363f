# layout: drawn comparator decides three times slower than its schematic

After the wiring was balanced, the extracted comparator took 5.33 ns at tt and 10.41 ns at ss_cold from CK falling to FIRE in benches/cmp_decision.sp (signoff run of signoff/comparator.toml), against 1.66 and 3.35 ns on the schematic and the 4 ns limit. The extraction carries about 46 fF on p1 and 51 fF on p2 (21 fF of it between them), 7 fF on each latch node and 26 fF on ckd, all absent from the schematic. Removing the wiring of one group at a time from the extraction at ss_cold (plain ngspice, an earlier form of the cell at 8.5 ns) gave 6.6 ns without p1 and p2, 6.4 ns without the latch and SR latch nodes, 7.7 ns without ckd and 7.8 ns without the source nodes. Moving all source switches around the tail device cut the wiring on tail from 99 fF to 34 fF and changed the decision time by only 0.1 ns. The pair is about 90 um long because of its 0.15 um fingers, so p1 and p2 cannot be much shorter in one row. The row stays open in signoff/pending until the tail and latch are sized for the drawn loads or the pair shrinks.
