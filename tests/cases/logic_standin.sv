// ----------------------------------------------------------------
// logic_standin.sv  small converter loop around the controller
// ----------------------------------------------------------------
`timescale 1ns/1ps

module converter_standin #(
    parameter real VIN         = 1.2,
    parameter real C_OUT       = 1.5e-9,
    parameter real PERIOD      = 50.0,
    parameter real T_DEC       = 4.0,
    parameter real D           = 9.0,
    parameter real PERIOD_GAIN = 0.47
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] mode,
    input  logic [4:0] trim
);
    // Set by the bench
    real load_current = 50e-6;
    real pad_now      = 0.576;
    real pad_past     = 0.591;

    real vout   = 0.59;
    real v_now  = 0.59;
    real v_past = 0.59;

    logic fire = 1'b0;
    logic en, update, trimsel, obssel, test_out;

    controller controller_instance (
        .clk     (clk),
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
    always @(negedge clk) begin
        vout = vout - load_current * PERIOD * 1e-9 / C_OUT;
        if (vout < 0.0) vout = 0.0;
    end

    // ------------------------------------------------------------ samplers and comparator
    always @(negedge clk) begin
        v_now = trimsel ? pad_now : vout;
        if (update) v_past = trimsel ? pad_past : vout;
        #(T_DEC) fire = (v_past - v_now > offset(trim));
    end

    // ------------------------------------------------------------ switch matrix
    // One switching period for each cycle that the enable latch takes EN
    // at the falling edge plus D; each period closes a fixed share of the
    // deficit to VIN/2.
    always @(negedge clk) begin
        #(D) if (en === 1'b1) vout = vout + PERIOD_GAIN * (VIN / 2.0 - vout);
    end
endmodule
