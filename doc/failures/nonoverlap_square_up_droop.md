# nonoverlap: square-up output drifting off its rail at ff_hot

In a scratch copy of benches/rout.sp at ff_hot with a 0 V meter on the supply of every device (schematic, plain ngspice, no load, ten periods), the non-overlap generator drew 0.469 pJ a period against 0.264 pJ at tt, 78 % more where the supply explains 21 %. The CKDB inverter, the request NAND, the REQAN inverter, the PA side of the NOR latch and the PA buffer carried most of the excess. A waveform dump showed CKDB leaving its rail about 0.3 ns after each CK edge and sitting 0.35 V from it (0.97 V high, 0.2 V low) for the 6 to 7 ns until the real edge. Each CK edge kicks D1 about 0.7 V beyond the rails through the long gates of the first stage, and D1 kicks D2 by about 0.5 V through the long gates of the second. The square-up half that the new clock level enables then conducted with D2 at 0.5 V, and nothing held the floating CKDB. At tt the same kick moved CKDB by only 0.1 V.

A weak keeper on each half of the square-up, a 0.15 um / 0.5 um device gated by CKD beside each clock device, lets the D2 device that holds the present level keep holding it, and it turns off as soon as CKD follows the new level. CKDB now dips to 1.12 V for less than 1 ns at ff_hot and returns to the rail. A plain feedback inverter from CKD to CKDB with 1 um or 2 um devices saved as much at ff_hot but fought the real edge at tt and cost 0.02 to 0.04 pJ there. The rout bench (signoff sim, schematic) then read 3.71 pJ at ff_hot against 3.83 pJ, 2.97 against 2.96 pJ at tt and 2.36 pJ at ss_cold, with R_out unchanged, and D rose from 7.68 to 7.82 ns at ff_hot. In the converter at ff_hot and 200 uA, where EN is high in fewer cycles, the efficiency moved only from 70.07 % to 70.13 % (design notes, section 1.7).

The keepers were removed later, when the second delay stage became a plain inverter that drives D2 at all times (doc/failures/nonoverlap_square_up_hold.md).
