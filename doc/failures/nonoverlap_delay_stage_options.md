# nonoverlap: delay stages that cost more than two long inverters

Several ways of making D with less switched gate area were tried in a scratch deck of the generator alone with EN low (schematic, plain ngspice, gear, reltol 1e-3, all three corners). A single long stage driving a minimum clocked inverter gave a falling D of only 3.1 ns and 4.8 ns at ff_hot with 6 um and 8 um devices, and a rising D of 1.3 and 1.8 ns, because a long channel with no long gate behind it is its own main load. By extrapolation, 7 ns on both edges would need about 11 um for the PMOS and 20 um for the NMOS, more gate area on CKI than both present stages. Thick-oxide devices (sg13_hv, 0.3 um wide, 0.4 um to 0.45 um long) spread D by a factor of 2.9 from ff_hot to ss_cold, against the 2.1 that the 7 to 15 ns window allows. A CKI inverter with long channels (0.5 um to 2 um) to slow the edge that kicks D1 left the square-up energy unchanged and added up to 0.019 pJ a cycle of its own through current at ff_hot. Clock devices in the second stage placed next to D2 removed the kick, but the inner nodes then shared their charge with D2 at each CK edge, D fell to 6.87 ns at ff_hot, phase B lost 2.5 ns at ss_cold and R_out there rose to 88.2 Ohm (rout bench), and the longer stages that restored D took back the saving. The two self-loaded long inverters were kept, the second one clocked (doc/failures/nonoverlap_plain_second_stage.md).
