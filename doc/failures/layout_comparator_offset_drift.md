# layout: comparator dV drifted over the corners once drawn

With the compact input array and a small drain dummy, the decision bench on the extraction read dV of 14.6, 22.0 and 9.3 mV at tt, ss_cold and ff_hot at the nominal code, against 16, 16 and 19 mV on the schematic. Adding 2 fF to p2 in the extracted netlist moved dV by 9.4, 5.3 and 14.2 mV at the three corners, so dV depended on how p1 and p2 differ in capacitance by an amount that changes with the corner. p1 carried about 1 fF more wire than p2 and many more drain stubs.

A drain dummy on p2 twice as large gave 31.7, 32.0 and 34.3 mV, nearly flat, which marks the point where the capacitance of p1 and p2 match. The fixed segment on p2 then brings dV back to about 15 mV. Turning the x segment on as the fixed segment gave 17.0, 16.5 and 17.5 mV but removed the balance at 0 V common mode (doc/failures/layout_comparator_source_nodes.md), so the fixed segment is a separate branch of 1.2 um a side with its own switch. The cell as drawn reads 18.0, 19.6 and 15.2 mV at code 10000 (decision bench, extracted).
