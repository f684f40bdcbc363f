# layout: sampler stage order that left ck1 and ck2 long

The first compact row of the sampler placed the stages as input switch, plate switch, the two input-switch drivers, the bottom-plate gates, the ck4, ck3 and ck2 delays and the clock gate. The extraction gave ck1 8.0 fF and ck2 8.7 fF, because ck2 ran from its delay back over three stages to the input-switch driver, and ck1 from the clock gate over three stages to the bottom-plate gates, on neighbouring tracks that coupled the two. Folding the loop into another order only moved the long net elsewhere and gave both about 11 fF, since ck1, ck2, ck3 and ck4 close a ring through the bottom-plate gates.

Fix: the plate switch moved from the capacitor into the bottom-plate stage, reached by a Metal5 strap over the row, which lets the stages stand in signal order with every net except ck1 between neighbours. ck1 got the gate track next to the row to itself with a spare track beside it, and its feed stands on the load side of the clock gate. With the chain gates then halved and a spare track kept beside SAMPLE, ck1 carries 5.7 fF and the other chain nets 2.8 to 4.3 fF.
