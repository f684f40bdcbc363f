# converter: steady runs measured before the output had settled

The steady bench started with the non-overlap generator's enable latch set and the output at 0.485 VIN. The clock starts low, so the set latch requested phase B at once and lifted VOUT by 7 to 9 mV before the first rising edge, and the output then had to fall 20 to 30 mV at ss_cold before the loop took over. Its window opens at the first update after 0.6 us, and the per-update mean of VOUT/VIN at ss_cold and 50 uA was still falling through the whole window: 0.4778, 0.4699, 0.4657, 0.4622, 0.4600, 0.4580 and 0.4566 from 0.7 to 4.9 us (last full run before the change). The row read the window's mean, 0.4617, and the real-number model at ss_cold settles at 0.4587 (model bench). At tt and ff_hot the output settled within the first two bursts, and the efficiency there read 0.5 to 1 point low.

The enable latch now starts empty, as it is after any idle cycle, and the output starts at 0.475 VIN, inside the 0.46 to 0.48 VIN at which the loop settles over the corners. The same window at ss_cold and 50 uA then reads 0.4646, 0.4614, 0.4588, 0.4570, 0.4561 and 0.4556, and at 20 uA it falls to 0.4591 by 9.2 us, so the function row at 50 uA and the vout_band row at 20 uA are missed at ss_cold once the output has settled. The efficiency at ff_hot and 50 uA reads 56.1 % in place of 55.1 %.

The sag is that of one-period bursts, as in doc/failures/controller_light_burst_floor.md: a single period must move the charge of one droop of dV on the whole output capacitance, so VIN - 2 VOUT rises with dV C_out / C_eff, where C_eff is the charge that one period shares per volt of deficit. At ss_cold the top switch to VOUT sees only VIN - VOUT of gate drive, and the loop resistance that the model fits to one period is 164 Ohm against 48 Ohm at tt. Attempts so far:

| Attempt | Run | ss_cold 50 uA Vout/Vin | Cost |
|---|---|---|---|
| Output capacitor inside the IP 150 pF in place of 300 pF | steady, signoff sim, 5 us | 0.4582 and still falling | 0.3 points at tt and 50 uA |
| Heavy-load window of 8, 10 or 14 cycles | model bench sweep | 0.4573 at 8 and 10, 0.4782 at 14 | 4 points at tt and ff_hot and 50 uA at 14 cycles |
| Loop resistance 20 % lower, drive energy 25 % higher | model bench sweep | 0.4643 | 1.1 points at ss_cold and 50 uA, and about as much at ff_hot |

A window wide enough for two periods at ss_cold gives them to ff_hot and 50 uA too, where efficiency_50ua has about one point of margin. The remedy left is a top switch with more drive at ss_cold (a boosted gate) without more gate energy at tt and ff_hot.
