# layout: unequal coupling of the held inputs to p1 and p2

With the compact comparator in the converter, the droop bench read a pedestal (held V_PAST less held V_NOW after one update of the same input) of 1.96, 1.41 and 2.47 mV at tt, ss_cold and ff_hot against the 0.3 mV row (full sign-off run of the first compact drawing). The bench reads both held nodes 20 ns after the falling edge, inside the evaluation, when p1 and p2 have risen to VIN. The extraction coupled INP to p1 and p2 by 1.12 fF and INN by 0.46 fF: the INP track lay nearest the row, under the drain stripes of p1, which outnumber those of p2, and INN sat behind it. The difference, 0.66 fF across a 1.2 V swing onto 430 fF, is about 1.8 mV.

Moving the held-input tracks behind the VSS and VIN tracks brought the couplings to 0.39 and 0.46 fF, and moving ckd to the track farthest from them removed its 0.23 fF onto INN. The droop bench then read 0.04, 0.23 and 0.03 mV (signoff sim, extracted comparator).
