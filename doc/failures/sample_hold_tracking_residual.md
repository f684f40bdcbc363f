# sample_hold: held node kept part of the last jump at ss_cold

Two drift staircases of the trim deck at ss_cold, code 10010, disagreed by 1 mV: one starting at 11 mV read 11.5 mV, and one starting at 12 mV read FIRE low at 12 mV and high at 12.5 mV. Both began with a settling cycle 10 mV below the first step. A plain ngspice run of the same deck at ss, 1.08 V and 0 C showed the held difference 0.8 mV short of that 10 mV jump at the end of the next CK-high phase, while later 0.5 mV steps lagged by only 0.27 mV, the steady kickback residue. Through the 0.3 um input switch and the test multiplexer near threshold, the hold capacitor settles with a time constant of about 9 ns there, so one phase leaves about 8 % of a jump. The trim deck now adds a second settling cycle 1 mV below the first step. The two staircases then agreed, at 11.5 mV and at FIRE high from 12 mV.
