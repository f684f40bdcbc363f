# model: dV taken from the loop's own waveform disagreed with itself

At tt and 50 uA the model with the trim staircase's dV (15.55 mV) fired on the eighth sample after each update, where the transistor converter fires on the ninth. The steady run shows the held droop at 16.63 mV without a decision and 18.71 mV with one, so the loop's threshold lies 1.1 to 3.2 mV above the staircase's. The staircase re-samples both held nodes every cycle and moves them by 0.5 mV steps, while in the loop V_PAST is held for eight cycles and V_NOW follows a droop of 2.1 mV a cycle.

A front-end run was therefore built on the loop's waveform: the output fell at the droop rate of the compared load from an update, in two segments with offsets of 0 and half a cycle's droop, to bound dV to a quarter of a cycle's droop. The two segments disagreed. The first fired at a droop of 16.71 mV, and the second did not fire at 19.86 mV. In the second segment FIRE had been high for five cycles before its update, because the ramp ran on past the expected decision, and the held V_PAST moved by 0.6 mV in the cycle that should have fired. The comparator's decision near threshold depends on the cycles before it, which a fixed waveform cannot reproduce.

The model keeps the staircase's dV, and the front-end run keeps its fixed 30 mV step for the clocked energy and the decision time. The difference shows in the pulse density at 50 uA (0.111 in the model against 0.100 on the transistors at tt). A front-end run whose output recharges when FIRE is high, as the matrix does, would give the loop's own threshold.
