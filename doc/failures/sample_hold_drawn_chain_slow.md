# sample_hold: drawn clock chain too slow for the comparator

The converter stopped regulating once the drawn sampler replaced its schematic: at tt and 200 uA the comparator fired only when V_PAST - V_NOW reached about 40 mV, and Vout fell to 0.41 VIN at ss_cold. In the extraction the chain from CK to the switches drives tracks of 11 to 29 fF that run across the whole row, and the minimum-size gates of the schematic took 0.5 to 0.9 ns to open the bottom plate and 1.5 ns to open the input switch. The comparator evaluates about 0.85 ns after CK falls, so in every cycle without an update it kicked V_NOW through an open input switch and a floating plate, while V_PAST, held with its plate grounded, took a small kick. The difference, 35 to 70 mV, offset every decision.

Fix: the gates of the clock gate, the chain, the bottom-plate NAND and the input-switch control were widened to 0.6 to 2.5 um, and the window stages now match the input-switch path gate for gate. In the extraction at tt the plate opens 0.4 ns after CK falls, the input switch 0.6 ns after, and the plate is grounded again by 0.8 ns, before the comparator's clock falls (plain ngspice run of the steady deck at tt and 200 uA).
