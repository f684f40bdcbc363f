# controller: UPDATE fell at the rising edge and reopened the V_PAST sampler

The V_PAST sampler tracks while CK and SAMPLE are both high, and SAMPLE is the controller's UPDATE. UPDATE was a strobe register clocked at the rising edge, so it fell a clock-to-output delay after CK rose, and for that moment both inputs of the sampler's track gate were high. The input switch closed again for about a nanosecond and opened without the bottom-plate sequence, so V_PAST was taken 25 ns after the intended falling edge with an input-dependent pedestal. This was found from the sample_hold schematic while the sampler was being designed, before any whole-converter run. UPDATE is now cleared by a flip-flop on the falling edge (update_taken in rtl/controller.sv), so it is low again before the next rising edge. The controller bench in Icarus (tests/test_controller.py) passed unchanged after the fix.
