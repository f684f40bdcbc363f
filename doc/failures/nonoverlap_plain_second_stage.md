# nonoverlap: plain second delay stage that slowed the start-up at ss_cold

To cut the energy spent every cycle, the second delay stage of the non-overlap generator was made a plain inverter of two 0.15 um / 4 um devices, so D2 was always driven, the square-up keepers were removed, the CKD inverter was cut to 0.15 um / 0.3 um and the clock buffer to 0.3 um / 0.6 um, and the first stage was made 6.5 um (NMOS) and 3 um (PMOS) long so that phase B kept its length at ss_cold. With EN low a scratch deck of the generator alone (trapezoidal, reltol 1e-5, 20 ps steps) gave 0.114 pJ a cycle at ff_hot against 0.134 pJ, and R_out stayed at 85.8 Ohm at ss_cold (rout bench).

Holding CKDB against the kick of D2 was tried in two ways, both in a scratch deck at ff_hot with EN low. The square-up half that a CK edge enables conducts while that edge kicks D2 by up to 0.6 V through the long gates, and CKDB then floated 0.26 V off its rail until D2 arrived. The weak keepers of the clocked stage held CKDB but conducted against each slow D2 edge (0.048 to 0.051 pJ in the square-up group against 0.032 pJ without them), and clock devices moved next to CKDB shared charge with it and left it 0.39 V off its rail.

In the converter the cell failed twice. The steady run at ff_hot and 200 uA stopped with "timestep too small" at 0.962 us, "trouble with node padnow" (signoff sim, front end extracted): each CK edge drove D1 0.46 V below VSS and D2 0.23 V above VIN, and neither node carried any capacitance beyond its devices. 1 fF of estimated wire on each let the run finish (67.54 %) and lengthened D by about 1 ns. With those loads the no-load run at ff_hot of a clean-clone sign-off run stopped in the same way at 6.36 us, at node ck, which had no capacitance beyond the smaller clock-buffer gates; CK now carries 10 fF of estimated wire at the top level, and the following sign-off run, with the clocked second stage, gave a value in every converter run. The start-up from 0 V at ss_cold with 200 uA then ended its 2.8 us run at 0.431 VIN, still rising, with bursts only every seven cycles, where the clocked second stage ends at 0.458 VIN (startup bench, signoff sim, 0.4575 before the load sink changed and 0.4583 after). At ff_hot and 50 uA the cell had raised the efficiency from 51.5 % to 51.8 %, which leaves efficiency_50ua missed either way, so the cell was not kept and the clocked second stage with its keepers stands. The cause of the slow start-up was not traced.
