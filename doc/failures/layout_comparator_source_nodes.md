# layout: floating source nodes of unused trim segments at 0 V common mode

With the source switches grouped at one end of the array, the source node of each trim segment ran 20 to 60 um to its devices and carried 15 to 27 fF of wire. A threshold staircase on the extraction (plain ngspice, held inputs behind 10 kOhm and 400 fF, code 10000) put the comparator's threshold at 16 mV at 0.48 VIN, but at -21 mV at 0.1 VIN and below -40 mV at 0 V at tt. An unused segment's source floats, and with its gates near 0 V it takes charge from p1 as p1 rises, in proportion to the capacitance of the floating node. The x segment on p2 balanced the device junctions of the schematic, not the wire.

Each half of each large segment now has its own source switch beside it, and the single-finger segments stand in the middle next to theirs, so the source nodes carry no wire. The x segment took 1.8 um a side: with 1.2 um the threshold at 0 V stayed below -40 mV, with 2.4 um it rose above +40 mV (extracted netlist with the x devices copied). With 1.8 um the staircase read -6, 14, 20 and 13 mV at 0, 0.1, 0.48 and 0.6 VIN at tt.

At the nominal code 01101 the decision at 0 V with V_PAST 15 mV below V_NOW fires in every cycle, not only the first (benches/inputrange.sp on the tt extraction, its first cycle repeated five times; held levels 47 and 61 mV). It does not fire at 11111 or 11101, and the schematic comparator with the extracted samplers does not fire at 01101. Each floating source node of segment 4 couples 0.89 fF to p1 through the side-by-side source and drain straps of its fingers, and each node of segment x couples 0.97 fF to p2. With those couplings moved to VSS in the extracted netlist the repeated cycles decide correctly, and with the couplings to tail moved instead nothing changes. So the x segment balances the floating nodes of one set of codes only. The structural fix is to put the segment switches on the drain side, between each segment and p1 or p2, so that an unused segment's floating node is its drain, which the devices hold at the tail voltage, and no floating node faces p1 or p2. At ss_cold and 0.6 VIN the comparator does not decide within 20 ns with V_PAST 45 mV above V_NOW. Both stay open under the input_range row.

The drain-side switches were drawn and extracted, and they remove the trim: the drain node of an enabled segment follows p1 and loads it in step with the segment current, and dV at tt read -9.75 mV at 00000 and -1.75 mV at 11111 (failure note "comparator: trim segments switched on the drain side"). The source switches and the x segment stay, and so does the 0 V miss: inputrange on the tt extraction of the source-switched cell still finds one wrong decision, at 0 V with V_PAST 15 mV below V_NOW.
