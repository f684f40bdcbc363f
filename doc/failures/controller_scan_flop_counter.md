# controller: a scan flip-flop for the counter reads cheaper in OpenSTA and costs more

The fast Liberty gives sg13g2_sdfrbpq_1 with SCE low about half the clock-to-Q energy of sg13g2_dfrbpq_1, and a smaller clock-pin energy. As a toggle with its SCE pin annotated low, OpenSTA gave it 1.88 uW at 20 MHz against 2.25 uW for sg13g2_dfrbpq_1. In the routed controller SCE comes from a tie cell, whose net has no activity from the run, so OpenSTA takes the scan groups at half duty and the gain shrank to 0.08 uW with bit 0 alone and turned into a loss with the whole counter. A scratch ngspice run of the kit's netlists at ff, 1.32 V and 70 C, each flip-flop toggling through an sg13g2_inv_1 into 10 fF, drew 73 fJ a cycle for sg13g2_dfrbpq_1, 82 fJ for sg13g2_sdfrbpq_1 and 80 fJ for sg13g2_dfrbp_1. The counter keeps sg13g2_dfrbpq_1, since the scan flip-flop would lower only the estimate.
