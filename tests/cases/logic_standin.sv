// ----------------------------------------------------------------
// logic_standin.sv  small converter loop around the controller
// ----------------------------------------------------------------
`timescale 1ns/1ps

module converter_standin #(
    parameter real C_OUT       = 1.5e-9,
    parameter real PERIOD      = 50.0,
    parameter real T_DEC       = 4.0,
    parameter real D           = 9.0,
    parameter real PERIOD_GAIN = 0.47,
    parameter real V_START     = 0.59
) (
    input  logic       ck,
    input  logic       rst_n,
    input  logic [2:0] mode,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        iload,
    input  real        pad_now,
    input  real        pad_past,
    output logic       en,
    output logic       update,
    output logic       fire,
    output logic       test_out,
    output real        vout,
    output real        vnow,
    output real        vpast
);
    logic trimsel, obssel;

    initial begin
        vout  = V_START;
        vnow  = V_START;
        vpast = V_START;
        fire  = 1'b0;
    end

    controller control (
        .clk     (ck),
        .rst_n   (rst_n),
        .fire    (fire),
        .mode    (mode),
        .en      (en),
        .update  (update),
        .trimsel (trimsel),
        .obssel  (obssel),
        .test_out(test_out)
    );

    // ------------------------------------------------------------ comparator dV
    // Offset binary, 15 mV at the nominal code 01101 and 1.6 mV a step
    function automatic real offset(input logic [4:0] code);
        return 15e-3 + 1.6e-3 * (int'(code) - 13);
    endfunction

    // ------------------------------------------------------------ load
    always @(negedge ck) begin
        vout = vout - iload * PERIOD * 1e-9 / C_OUT;
        if (vout < 0.0) vout = 0.0;
    end

    // ------------------------------------------------------------ samplers and comparator
    always @(negedge ck) begin
        vnow = trimsel ? pad_now : vout;
        if (update) vpast = trimsel ? pad_past : vout;
        #(T_DEC) fire = (vpast - vnow > offset(trim));
    end

    // ------------------------------------------------------------ switch matrix
    // One switching period for each cycle that the enable latch takes EN
    // at the falling edge plus D; each period closes a fixed share of the
    // deficit to VIN/2.
    always @(negedge ck) begin
        #(D) if (en === 1'b1) vout = vout + PERIOD_GAIN * (vin / 2.0 - vout);
    end
endmodule
