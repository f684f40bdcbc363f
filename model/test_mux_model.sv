// ----------------------------------------------------------------
// test_mux_model.sv  sampler inputs from VOUT or from the pads
// ----------------------------------------------------------------
`timescale 1ns/1ps

module test_mux_model (
    input  logic trimsel,
    input  real  vout,
    input  real  pad_now,
    input  real  pad_past,
    output real  in_now,
    output real  in_past
);
    assign in_now  = trimsel ? pad_now  : vout;
    assign in_past = trimsel ? pad_past : vout;
endmodule
