# controller: asynchronous resets waited for a clock edge in the co-simulation

In the steady runs at every corner the first V_PAST update after reset release did not happen, and FIRE stayed high until the periodic activation forced an update 32 cycles later. The co-simulation wrapper held rst_n at 0 from time zero without an edge, so the asynchronous resets of rtl/controller.sv first acted at the next clock edge, and update_taken, clocked on the falling edge, stayed unknown until after the 22 ns reset had ended. UPDATE was then driven at the bridges' undefined level through the first tracking phase. The wrapper now gives rst_n a falling edge 10 ps after time zero when the pin is low, as a real reset level would act at once. The controller's own Icarus bench was unaffected, since its reset starts with an edge.
