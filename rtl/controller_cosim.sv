// ----------------------------------------------------------------
// controller_cosim.sv  controller top for ngspice d_cosim
// ----------------------------------------------------------------
// Icarus under d_cosim needs the timescale: without it the outputs stay
// at 0 and nothing reports an error.
`timescale 1ns/1ps

module controller_cosim #(
    parameter int BURST_CYCLES  = 2,
    parameter int LIGHT_CYCLES  = 1,
    parameter int HEAVY_WITHIN  = 6,
    parameter int FORCED_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [2:0] mode,
    output logic       en,
    output logic       update,
    output logic       trimsel,
    output logic       obssel,
    output logic       test_out
);
    // ------------------------------------------------------------ input hysteresis
    // The input bridges report X between their two thresholds. Each input
    // keeps its last 0 or 1 instead, since 0 to X and X to 1 would count
    // as two rising edges and run the controller at twice the clock.
    logic       clk_held = 1'b0;
    logic       rst_n_held;
    logic       fire_held = 1'b0;
    logic [2:0] mode_held = 3'b000;

    // rst_n_held starts low with no edge, so the asynchronous resets would
    // wait for the first clock. A falling edge just after time zero applies
    // them at once, as a real reset level does.
    initial begin
        rst_n_held = 1'b1;
        #0.01 if (rst_n !== 1'b1) rst_n_held = 1'b0;
    end

    always @(clk)   if (!$isunknown(clk))   clk_held   = clk;
    always @(rst_n) if (!$isunknown(rst_n)) rst_n_held = rst_n;
    always @(fire)  if (!$isunknown(fire))  fire_held  = fire;

    for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : mode_hysteresis
        always @(mode[bit_index])
            if (!$isunknown(mode[bit_index])) mode_held[bit_index] = mode[bit_index];
    end

    // ------------------------------------------------------------ controller
    controller #(
        .BURST_CYCLES (BURST_CYCLES),
        .LIGHT_CYCLES (LIGHT_CYCLES),
        .HEAVY_WITHIN (HEAVY_WITHIN),
        .FORCED_CYCLES(FORCED_CYCLES)
    ) dut (
        .clk     (clk_held),
        .rst_n   (rst_n_held),
        .fire    (fire_held),
        .mode    (mode_held),
        .en      (en),
        .update  (update),
        .trimsel (trimsel),
        .obssel  (obssel),
        .test_out(test_out)
    );

    // ------------------------------------------------------------ activity record
    // The run's activity for the power analysis, written in the run folder
    initial begin
        $dumpfile("controller.vcd");
        $dumpvars(0, controller_cosim);
    end
endmodule
