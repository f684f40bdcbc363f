# controller: one-period bursts put the output below the floor at ss_cold

With a heavy-load window of six cycles, the comparator at ss_cold fires inside the window only above about 145 uA. Below that it fires six or more cycles after the update and gets a burst of one period, and the mean output then falls with the load, because one period closes only part of a deficit that grows with the droop between bursts. The steady bench at ss_cold on the schematic comparator, with the test mux and both samplers extracted, gave the figures below. The sweep that chose the rule ran only 50 and 200 uA, and the vout_band row runs only at 20 and 200 uA, so neither saw the loads between.

| Load (uA) | Burst | Vout/Vin | Ripple (mV) |
|---|---|---|---|
| 60 | one period | 0.4601 | 36.3 |
| 70 | one period | 0.4562 | 34.0 |
| 100 | one period | 0.4538 | 36.3 |
| 120 | one period | 0.4514 | 36.3 |
| 150 | two periods | 0.4657 | 24.2 |

A window of fifteen cycles, built into the co-simulation only, restores the floor (0.4727 at ss_cold and 70 uA, 0.4744 at 50 uA) but costs the light-load rows their margin: 56.7 % at tt and 54.3 % at ff_hot and 50 uA, against 60.2 % and 57.2 % with six cycles, so efficiency_50ua fails at ff_hot. The comparator fires about eight cycles after the update at ff_hot and 50 uA and about eight at ss_cold and 100 uA, so no window in cycles can give two periods to the second and one to the first. The rule is not changed. Two periods at ff_hot and 50 uA need about a point more efficiency, or a period at ss_cold needs to move more charge, before the window can be raised to about sixteen cycles.
