# sample_hold: drawn clock chain too slow for the comparator

The converter stopped regulating once the drawn sampler replaced its schematic: at tt and 200 uA the comparator fired only when V_PAST - V_NOW reached about 40 mV, and Vout fell to 0.41 VIN at ss_cold. In the extraction the chain from CK to the switches drives tracks of 11 to 29 fF that run across the whole row, and the minimum-size gates of the schematic took 0.5 to 0.9 ns to open the bottom plate and 1.5 ns to open the input switch. The comparator evaluates about 0.85 ns after CK falls, so in every cycle without an update it kicked V_NOW through an open input switch and a floating plate, while V_PAST, held with its plate grounded, took a small kick. The difference, 35 to 70 mV, offset every decision.

Fix: the gates of the chain were first widened to 0.6 to 2.5 um, which restored the order but raised the samplers' energy to 0.39 pJ a cycle at tt (noload bench, sense group). The row was then redrawn in signal order, each stage's NMOS beside its PMOS and each net crossing the row next to its driver, so the chain nets carry 3 to 6 fF. The gates are now 0.3 to 1.25 um. In the extraction the plate is grounded again 0.23 ns after CK falls at tt and 0.36 ns at ss_cold (plain ngspice runs of the extracted cell), and one sampler takes 0.095 pJ a cycle at tt.
