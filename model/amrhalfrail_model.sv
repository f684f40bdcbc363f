// ----------------------------------------------------------------
// amrhalfrail_model.sv  converter model around the controller RTL
// ----------------------------------------------------------------
`timescale 1ns/1ps

module amrhalfrail_model #(
    // switch matrix
    parameter real C_FLY            = 100e-12,
    parameter real C_OUTPUT         = 300e-12,
    parameter real C_PLATE          = 466.8e-15,
    parameter real R_LOOP           = 20.0,
    parameter real E_DRIVE          = 2.5e-12,
    parameter real Q_RETURN         = 0.0,
    parameter real DELAY_NS         = 8.65,

    // samplers and comparator
    parameter real PEDESTAL_NOW     = 0.0,
    parameter real PEDESTAL_PAST    = 0.0,
    parameter real DROOP            = 0.0,
    parameter real DV_NOMINAL       = 16e-3,
    parameter real DV_STEP          = 2.2e-3,
    parameter int  NOMINAL_CODE     = 13,
    parameter real DECISION_NS      = 1.7,

    // energy of every clock cycle and of the controller
    parameter real E_CLOCKED        = 0.46e-12,
    parameter real E_CONTROL_CYCLE  = 0.26e-12,
    parameter real E_CONTROL_PERIOD = 0.0,
    parameter real E_UPDATE         = 0.0,

    // load and start
    parameter real C_DECAP          = 1e-9,
    parameter real V_START          = 0.0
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
    output real        vpast,
    output real        energy_in,
    output real        energy_load,
    output real        energy_stored,
    output real        vout_integral,
    output int         cycles,
    output int         periods,
    output int         updates
);
    // The samplers and the comparator take CK through the sampling clock
    // buffer, and the controller through its input bridge; UPDATE falls
    // 0.3 ns after CK, after the V_PAST sampler has held.
    localparam real SAMPLE_DELAY_NS  = 0.1;
    localparam real CONTROL_DELAY_NS = 0.3;

    logic ck_sample, ck_control, phase_b, trimsel, obssel;
    real  in_now, in_past, load_current, load_capacitance, matrix_energy;

    assign #(SAMPLE_DELAY_NS)  ck_sample  = ck;
    assign #(CONTROL_DELAY_NS) ck_control = ck;

    // ------------------------------------------------------------ controller
    controller control (
        .clk     (ck_control),
        .rst_n   (rst_n),
        .fire    (fire),
        .mode    (mode),
        .en      (en),
        .update  (update),
        .trimsel (trimsel),
        .obssel  (obssel),
        .test_out(test_out)
    );

    // ------------------------------------------------------------ power stage
    nonoverlap_model #(
        .DELAY_NS(DELAY_NS)
    ) phase (
        .ck     (ck),
        .en     (en),
        .phase_b(phase_b)
    );

    switch_matrix_model #(
        .C_FLY   (C_FLY),
        .C_OUTPUT(C_OUTPUT),
        .C_PLATE (C_PLATE),
        .R_LOOP  (R_LOOP),
        .E_DRIVE (E_DRIVE),
        .Q_RETURN(Q_RETURN),
        .V_START (V_START)
    ) matrix (
        .phase_b         (phase_b),
        .vin             (vin),
        .load_current    (load_current),
        .load_capacitance(load_capacitance),
        .ck              (ck),
        .vout            (vout),
        .energy_vin      (matrix_energy),
        .energy_load     (energy_load),
        .energy_stored   (energy_stored),
        .vout_integral   (vout_integral)
    );

    // ------------------------------------------------------------ sense path
    test_mux_model mux (
        .trimsel (trimsel),
        .vout    (vout),
        .pad_now (pad_now),
        .pad_past(pad_past),
        .in_now  (in_now),
        .in_past (in_past)
    );

    sample_hold_model #(
        .PEDESTAL(PEDESTAL_NOW),
        .DROOP   (DROOP),
        .V_START (V_START)
    ) sampler_now (
        .ck    (ck_sample),
        .sample(1'b1),
        .in    (in_now),
        .held  (vnow)
    );

    sample_hold_model #(
        .PEDESTAL(PEDESTAL_PAST),
        .DROOP   (DROOP),
        .V_START (V_START)
    ) sampler_past (
        .ck    (ck_sample),
        .sample(update),
        .in    (in_past),
        .held  (vpast)
    );

    comparator_model #(
        .DV_NOMINAL  (DV_NOMINAL),
        .DV_STEP     (DV_STEP),
        .NOMINAL_CODE(NOMINAL_CODE),
        .DECISION_NS (DECISION_NS)
    ) compare (
        .ck  (ck_sample),
        .inp (vpast),
        .inn (vnow),
        .trim(trim),
        .fire(fire)
    );

    // ------------------------------------------------------------ load
    load_model sink (
        .iload  (iload),
        .vout   (vout),
        .current(load_current)
    );

    decap_model #(
        .C_DECAP(C_DECAP)
    ) decap (
        .capacitance(load_capacitance)
    );

    // ------------------------------------------------------------ energy
    // Clocked and controller energy is booked at the rising edge that
    // starts a cycle, the drive energy of a period at its first edge, and
    // the extra sampling energy of an update when UPDATE rises.
    initial begin
        cycles  = 0;
        periods = 0;
        updates = 0;
    end

    always @(posedge ck)      cycles  = cycles + 1;
    always @(posedge phase_b) periods = periods + 1;
    always @(posedge update)  updates = updates + 1;

    assign energy_in = matrix_energy
                     + (E_CLOCKED + E_CONTROL_CYCLE) * cycles
                     + E_CONTROL_PERIOD * periods
                     + E_UPDATE * updates;
endmodule
