// ----------------------------------------------------------------
// sample_hold_model.sv  held voltage with pedestal and droop
// ----------------------------------------------------------------
`timescale 1ns/1ps

module sample_hold_model #(
    parameter real PEDESTAL = 0.0,
    parameter real DROOP    = 0.0,
    parameter real V_START  = 0.0
) (
    input  logic ck,
    input  logic sample,
    input  real  in,
    output real  held
);
    // The hold capacitor tracks while CK and SAMPLE are high and holds at
    // the falling CK edge. DROOP is in V/s, positive downward.
    real  value     = V_START;
    real  held_time = 0.0;

    always @(negedge ck) begin
        if (sample === 1'b1) begin
            value = in + PEDESTAL;
        end else begin
            value = value - DROOP * ($realtime - held_time) * 1e-9;
        end
        held_time = $realtime;
    end

    assign held = value;
endmodule
