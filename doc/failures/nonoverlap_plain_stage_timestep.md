# nonoverlap: steady run at ff_hot and 200 uA stopped with the plain second stage

Once the second delay stage of the non-overlap generator became a plain inverter, the steady bench at ff_hot and 200 uA stopped with "timestep too small" at 0.962 us, "trouble with node padnow" (signoff sim, front end extracted). The same deck with the clocked second stage ran to its end (67.3 %). A rerun that saved the generator's nodes up to the stop showed PADNOW quiet at 40 mV, and the stop 6.6 ns after CK fell, during the slow rising edge of D1 and the falling edge of D2. Each CK edge kicked D1 to -0.46 V and D2 to 1.55 V through the long gates, 0.23 V above VIN, and neither node carried any capacitance beyond the devices, so the next edge started from outside the rails.

Both nodes now carry an estimated wire load of 1 fF, as the other nets of the cell do. With 2 fF on each, the stopped deck ran past 1.2 us, and with 1 fF the whole steady run at ff_hot and 200 uA gave 67.54 %. The same deck at reltol 2e-4 without the loads also ran through, so the stop was numerical, but the loads are what the drawn wire will bring. D rose by about 1 ns at every corner (9.49, 12.22 and 8.34 ns at tt, ss_cold and ff_hot, deadtime bench, schematic).
