// ----------------------------------------------------------------
// decap_model.sv  load decoupling capacitor on the output
// ----------------------------------------------------------------
`timescale 1ns/1ps

module decap_model #(
    parameter real C_DECAP = 1e-9
) (
    output real capacitance
);
    assign capacitance = C_DECAP;
endmodule
