# switch_matrix: upper-domain gate sense that never flipped at ss_cold

With the lower-domain drivers replaced, benches/rout.sp still stalled in phase A at ss_cold (schematic, plain ngspice with the ss, 0 C, 1.08 V models): OFFA stayed low after PA fell. The node OU2, which reads the top NMOS gate GNO2, rose to only 0.18 V. Its sense PMOS sees just VIN - VOUT (about 0.54 V) of gate drive there, and it had to overpower the cross-coupled 0.15 um / 1 um NMOS holding the shifter, which had the full VIN on its gate. The cross-coupled shifter was replaced by a read PMOS (gate on GNO) that only charges OU, reset by an NMOS driven from the full-swing on command, so nothing opposes the weak read. The same ss_cold transient then switched every period, and the read PMOS was widened to 12 um to bring the dead time at ss_cold from 3.4 ns to 2.3 ns.
