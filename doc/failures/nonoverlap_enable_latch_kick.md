# nonoverlap: enable latch losing EN at the closing edge

In the no-load transient of benches/rout.sp at tt (schematic, plain ngspice with the tt models), PA and PB made 16 instead of 20 edges in the ten measured periods, so phase B was skipped in one period out of five with EN held high, and the energy read 3.79 pJ instead of about 4.7 pJ. A dump of the latch nodes showed LAT falling from 1.2 V to 0.36 V as CKD fell, and the latch then stored 0. LAT drove the gates of the phase-request NAND and of the PB stack directly, and when CKDB rose those stacks discharged their internal nodes, whose gate coupling pulled LAT down while only the pass NMOS held it. The request gates now read LATQ, a separate inverter behind LATB, so nothing but LATB loads the storage node. The same run then made all 20 edges and LAT stayed high throughout.
