# switch_matrix: top-gate sense with a threshold fixed to VIN

The top NMOS gate was read by a PMOS from VIN, which conducts once the gate is one PMOS threshold below VIN whatever VOUT is. In benches/deadtime.sp (schematic, signoff sim) that gave 0.146 ns of dead time at ff_hot in the start-up case, where VOUT is 0.1 V and the switch still conducts when the read flips, and 2.33 ns at ss_cold, where the read waits for the gate to reach about VIN/2. A first replacement, two inverters between VOUT and VIN feeding the read PMOS, stalled at ss_cold (16.8 ns of dead time, plain ngspice with the ss models), because its devices see only VIN - VOUT of drive there. The read is now a PMOS with its source and well on the gate and its gate on VOUT, pulled down by a long NMOS enabled by the off command, so it reads off one threshold above VOUT at every VOUT, followed by a full-swing inverter. The deadtime runs then gave 0.49 to 0.63 ns at tt, 0.75 to 0.94 ns at ss_cold and 0.33 to 0.50 ns at ff_hot.
