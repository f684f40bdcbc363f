// ----------------------------------------------------------------
// nonoverlap_model.sv  enable latch and phase timing of the matrix
// ----------------------------------------------------------------
`timescale 1ns/1ps

module nonoverlap_model #(
    parameter real DELAY_NS = 8.65
) (
    input  logic ck,
    input  logic en,
    output logic phase_b
);
    // CKD is CK delayed by D. The enable latch closes when CKD falls and
    // the matrix goes to phase B if it holds EN; CKD rising ends the period.
    logic ckd = 1'b1;

    initial phase_b = 1'b0;

    always @(ck) ckd <= #(DELAY_NS) ck;

    always @(negedge ckd) phase_b = (en === 1'b1);
    always @(posedge ckd) phase_b = 1'b0;
endmodule
