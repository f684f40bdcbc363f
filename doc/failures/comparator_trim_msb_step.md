# comparator: trim step into 10000 too large

The trim staircases of the first cut gave a step of 2.35 mV from code 01111 to 10000 at tt on the schematic, where the lower bits moved dV by about 1.15 mV a code. The trim segments mixed finger widths (bit 4 had two fingers of 1.6 um, bits 2 to 0 single fingers of 0.2 to 0.8 um), and their strength did not follow their drawn widths, so bit 4 outweighed bits 3 to 0 by about one step. Every segment is now built of fingers of one width (0.34 um on INP, 0.25 um on INN), bit n having 2^n of them, and the units were widened to raise the step toward 1.6 mV. Staircases of the trim deck in plain ngspice at tt then gave 1.6 mV from 01111 to 10000 and steps of about 0.9 to 1.6 mV elsewhere.
