// ----------------------------------------------------------------
// matrix_bench.sv  model R_out and energy per period, rout timing
// ----------------------------------------------------------------
`timescale 1ns/1ps

module matrix_bench;
    parameter real C_FLY    = 100e-12;
    parameter real C_OUTPUT = 300e-12;
    parameter real C_PLATE  = 466.8e-15;
    parameter real R_LOOP   = 20.0;
    parameter real E_DRIVE  = 0.0;
    parameter real Q_RETURN = 0.0;
    parameter real DELAY_NS = 8.65;
    parameter real C_DECAP  = 1e-9;
    parameter real VIN      = 1.2;
    parameter real V_START  = 0.583;
    parameter real ILOAD    = 200e-6;

    // Clock and window of the transistor bench: CK falls first at 35 ns,
    // six periods settle and ten are measured.
    localparam real FIRST_FALL_NS = 35.0;
    localparam real PERIOD_NS     = 50.0;
    localparam int  SETTLE        = 6;
    localparam int  WINDOW        = 10;

    logic ck = 1'b1;
    logic phase_b;
    real  vin = VIN;
    real  iload = ILOAD;
    real  vout, energy_vin, energy_load, energy_stored, vout_integral, capacitance;
    real  start_energy, start_stored, start_integral;

    initial begin
        #(FIRST_FALL_NS) ck = 1'b0;
        forever #(PERIOD_NS / 2.0) ck = ~ck;
    end

    nonoverlap_model #(.DELAY_NS(DELAY_NS)) phase (
        .ck(ck), .en(1'b1), .phase_b(phase_b)
    );

    switch_matrix_model #(
        .C_FLY(C_FLY), .C_OUTPUT(C_OUTPUT), .C_PLATE(C_PLATE), .R_LOOP(R_LOOP),
        .E_DRIVE(E_DRIVE), .Q_RETURN(Q_RETURN), .V_START(V_START)
    ) matrix (
        .phase_b(phase_b), .vin(vin), .load_current(iload), .load_capacitance(capacitance),
        .ck(ck), .vout(vout), .energy_vin(energy_vin), .energy_load(energy_load),
        .energy_stored(energy_stored), .vout_integral(vout_integral)
    );

    decap_model #(.C_DECAP(C_DECAP)) decap (.capacitance(capacitance));

    // ------------------------------------------------------------ measurement
    initial begin
        #(FIRST_FALL_NS + SETTLE * PERIOD_NS);
        start_energy   = energy_vin;
        start_stored   = energy_stored;
        start_integral = vout_integral;
        #(WINDOW * PERIOD_NS);
        $display("vout_mean_v = %.9e", (vout_integral - start_integral) / (WINDOW * PERIOD_NS * 1e-9));
        $display("energy_pj = %.9e", (energy_vin - start_energy - energy_stored + start_stored) / WINDOW * 1e12);
        $finish;
    end
endmodule
