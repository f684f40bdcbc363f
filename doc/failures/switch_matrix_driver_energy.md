# switch_matrix: switching energy in plate junctions and lower-domain drivers

The first cut drew 6.22 pJ per switching period at tt (benches/rout.sp, schematic, signoff sim). After the lower-domain output stage was given full-swing commands (5.29 pJ), splitting the VIN supply of the drivers, the gate sense and the non-overlap generator into separate sources in a scratch copy (tt, no load, ten periods) gave 3.0 pJ in the drivers, 0.32 pJ in the sense shifters, 0.61 pJ in nonoverlap and about 2 pJ through the switches themselves, most of it the plate parasitics. The 960 um bottom-to-VOUT PMOS put about 1 pF of drain junction on each bottom plate, which is charged from VOUT and dumped to VSS every period. That PMOS was replaced by a 320 um NMOS with a full-swing gate, which has about the same Ron times gate energy and a third of the width on the plate, and conducts from VOUT = 0, so the separate start-up NMOS and the lower-domain shifter were removed. The same split then gave 0.43 pJ through the switches, and the bench reads 4.54 pJ at tt.
