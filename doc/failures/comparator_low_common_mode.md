# comparator: offset below zero with both inputs near 0 V

With equal gate area on both inputs, a common-mode sweep of the held nodes at the nominal code fired at ss_cold with V_PAST 15 mV below V_NOW at 0 V (plain ngspice, schematic), while every level from 0.1 VIN upward decided correctly. The offset at 0 V lay between -20 and -15 mV. The trim segments that are off float at their sources. In reset their sources fall to about one threshold above the gate level, and in evaluation they take charge from p1 once p1 passes the gates by a threshold. At the operating level that happens after the decision, but near 0 V it happens inside it and slows p1.

Shorting the sources of the off segments to p1 made p1 heavier at every code and put dV at the nominal code near -13 mV at tt. Two forms with the switch on the drain side failed as well. With a PMOS switch the segment current reached p1 only once the drain node passed a threshold, after the decision, and dV stayed near 0 mV at every code. With an NMOS switch the drain node of a segment that was on followed p1 from 0 V, the segment added more capacitance than current to p1, and dV fell from 0.75 to -19 mV as the code rose.

The fix is a segment of eleven finger pairs on p2 whose source switch is held off, so p2 loses the like charge. Fifteen pairs kept FIRE low at ff_hot with V_PAST 45 mV above V_NOW at 0 V. With eleven pairs benches/inputrange.sp found no wrong decision at tt, ss_cold or ff_hot (signoff sim, schematic, nominal code 01111).
