# switch_matrix: gate-sense shifters that did not flip

In the first transient of benches/rout.sp at tt (schematic, signoff sim), PA rose about 17 ns after PB fell, so phase A lasted only 8.6 ns of the 25 ns half period. The upper-domain sense of the top NMOS gates never went low: its cross-coupled NMOS pair (0.3 um / 0.5 um, full gate drive) was stronger than the sensing PMOS, which sees only VIN - VOUT of drive, so the shifter held its old state. The lower-domain sense was read on the edge made by its weak PMOS load and followed late. The latch devices were made weaker (0.15 um / 1 um NMOS, 0.15 um / 2 um PMOS), the sense devices wider, and OFFA / OFFB now read the lower-domain shifter on the edge that its strong NMOS makes. The same tt run then gave 2.2 to 2.9 ns from one phase ending to the next one starting, with both phases about 22 ns long.
