// ----------------------------------------------------------------
// comparator_model.sv  clocked comparator with a built-in offset
// ----------------------------------------------------------------
`timescale 1ns/1ps

module comparator_model #(
    parameter real DV_NOMINAL   = 16e-3,
    parameter real DV_STEP      = 2.2e-3,
    parameter int  NOMINAL_CODE = 13,
    parameter real DECISION_NS  = 1.7
) (
    input  logic       ck,
    input  real        inp,
    input  real        inn,
    input  logic [4:0] trim,
    output logic       fire
);
    // dV follows the offset-binary trim code in equal steps about the
    // nominal code. FIRE holds the last decision through the reset phase.
    real dv;

    initial fire = 1'b0;

    always @(negedge ck) begin
        dv = DV_NOMINAL + DV_STEP * ($itor(int'(trim)) - $itor(NOMINAL_CODE));
        #(DECISION_NS) fire = (inp - inn > dv);
    end
endmodule
