# comparator: dV followed the kickback, not the width ratio

In the first cut the INP side of the input pair carried 26.4 um of gate and the INN side 19.8 um, so that the width ratio of 1.44 at the nominal code set dV. The evaluation then kicked the 400 fF hold capacitors by 44 mV (V_PAST) and 34 mV (V_NOW), and dV became the difference of the width-ratio offset and a kick that scaled with the supply and the speed of the corner: 11.0, 15.5 and 18.5 mV at ss_cold, tt and ff_hot. The input stage now holds one device on INP and one of equal size on INN in every branch, and the offset comes from the drain each branch feeds. Plain ngspice runs of a decision deck (schematic, code 10000, read 2.75 ns after CK falls) then kicked V_PAST and V_NOW by 30.5 and 31.0 mV at tt, 16.5 and 17.3 mV at ss_cold, and 47.0 and 47.5 mV at ff_hot.
