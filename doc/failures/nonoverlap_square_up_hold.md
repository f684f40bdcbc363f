# nonoverlap: holding CKDB against the kick of D2

With the second delay stage made a plain inverter, D2 is driven, but each CK edge still kicks it by up to 0.6 V for about 0.5 ns through the long gates of that stage, and the square-up half that the new clock level enables conducts during the kick. In a scratch deck of the generator alone at ff_hot with EN low and a meter on each device group (schematic, plain ngspice, gear, reltol 1e-3), CKDB then floated 0.26 V off its rail until D2 arrived, and the square-up group drew 0.037 pJ a cycle. Two ways of holding CKDB were tried. The weak keepers of the clocked stage (0.15 um / 0.5 um, gated by CKD beside each clock device) kept CKDB at its rail but conducted against each slow D2 edge, and the group drew 0.048 to 0.051 pJ. With the clock devices moved next to CKDB, the node between them and the D2 devices sat at the opposite rail and shared its charge with CKDB at each CK edge, CKDB sat 0.39 V off its rail, and the CKD inverter carried 1.7 uA for the whole wait, 0.051 to 0.055 pJ in all. Neither was kept. The clock devices stay at the rails, there are no keepers, and the CKD inverter is of minimum size (0.15 um / 0.3 um), which brought the group to 0.032 pJ at ff_hot and 0.024 pJ at tt.
