// ----------------------------------------------------------------
// model_bench.sv  one load point of the converter model
// ----------------------------------------------------------------
`timescale 1ns/1ps

module model_bench;
    parameter real C_FLY            = 100e-12;
    parameter real C_OUTPUT         = 300e-12;
    parameter real C_PLATE          = 466.8e-15;
    parameter real R_LOOP           = 20.0;
    parameter real E_DRIVE          = 2.5e-12;
    parameter real Q_RETURN         = 0.0;
    parameter real DELAY_NS         = 8.65;
    parameter real DROOP            = 0.0;
    parameter real DV_NOMINAL       = 16e-3;
    parameter real DECISION_NS      = 1.7;
    parameter real E_CLOCKED        = 0.46e-12;
    parameter real E_CONTROL_CYCLE  = 0.26e-12;
    parameter real E_CONTROL_PERIOD = 0.0;
    parameter real E_UPDATE         = 0.0;
    parameter real C_DECAP          = 1e-9;
    parameter real VIN              = 1.2;
    parameter real V_START          = 0.57;
    parameter int  NOMINAL_CODE     = 13;

    // The rig's clock rises first at 5 ns and reset is released at 22 ns.
    localparam real FIRST_RISE_NS = 5.0;
    localparam real PERIOD_NS     = 50.0;
    localparam real RESET_NS      = 22.0;

    logic ck = 1'b0;
    logic rst_n = 1'b1;
    logic en, update, fire, test_out;
    real  vin = VIN;
    real  iload = 0.0;
    real  vout, vnow, vpast, energy_in, energy_load, energy_stored, vout_integral;
    int   cycles, periods, updates;

    initial begin
        #(FIRST_RISE_NS) ck = 1'b1;
        forever #(PERIOD_NS / 2.0) ck = ~ck;
    end

    // The asynchronous resets act on an edge, so reset starts with a fall.
    initial begin
        #0.01 rst_n = 1'b0;
        #(RESET_NS - 0.01) rst_n = 1'b1;
    end

    amrhalfrail_model #(
        .C_FLY(C_FLY), .C_OUTPUT(C_OUTPUT), .C_PLATE(C_PLATE), .R_LOOP(R_LOOP),
        .E_DRIVE(E_DRIVE), .Q_RETURN(Q_RETURN), .DELAY_NS(DELAY_NS), .DROOP(DROOP),
        .DV_NOMINAL(DV_NOMINAL), .NOMINAL_CODE(NOMINAL_CODE), .DECISION_NS(DECISION_NS),
        .E_CLOCKED(E_CLOCKED), .E_CONTROL_CYCLE(E_CONTROL_CYCLE),
        .E_CONTROL_PERIOD(E_CONTROL_PERIOD), .E_UPDATE(E_UPDATE),
        .C_DECAP(C_DECAP), .V_START(V_START)
    ) model (
        .ck(ck), .rst_n(rst_n), .mode(3'b000), .trim(5'(NOMINAL_CODE)),
        .vin(vin), .iload(iload), .pad_now(0.0), .pad_past(0.0),
        .en(en), .update(update), .fire(fire), .test_out(test_out),
        .vout(vout), .vnow(vnow), .vpast(vpast), .energy_in(energy_in),
        .energy_load(energy_load), .energy_stored(energy_stored),
        .vout_integral(vout_integral), .cycles(cycles), .periods(periods), .updates(updates)
    );

    // ------------------------------------------------------------ window
    // The window runs from the first update after the settling cycles to
    // the first update that closes both the least bursts and the least
    // cycles, as on the transistors.
    int    settle_cycles, least_bursts, least_cycles, most_cycles;
    string vcd;
    real   start_time, start_in, start_load, start_stored, start_integral;
    real   low, high;
    int    start_cycles, start_periods, bursts, fired;
    logic  open_window = 1'b0;

    always @(posedge en) if (open_window) begin
        bursts = bursts + 1;
        if (fire) fired = fired + 1;
    end

    always @(vout) if (open_window) begin
        if (vout < low)  low  = vout;
        if (vout > high) high = vout;
    end

    task automatic report();
        real span;

        span = ($realtime - start_time) * 1e-9;
        $display("iload_a = %.6e", iload);
        $display("window_s = %.6e", span);
        $display("window_cycles = %0d", cycles - start_cycles);
        $display("window_bursts = %0d", bursts);
        $display("fired_bursts = %0d", fired);
        $display("pulse_density = %.6e", $itor(periods - start_periods) / $itor(cycles - start_cycles));
        $display("vout_ratio = %.6e", (vout_integral - start_integral) / span / vin);
        $display("ripple_mv = %.6e", (high - low) * 1e3);
        $display("delivered_j = %.9e", energy_load - start_load + energy_stored - start_stored);
        $display("input_j = %.9e", energy_in - start_in);
        $display("efficiency_pct = %.6e",
                 100.0 * (energy_load - start_load + energy_stored - start_stored) / (energy_in - start_in));
    endtask

    initial begin
        if (!$value$plusargs("iload=%f", iload)) iload = 50e-6;
        if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 300;
        if (!$value$plusargs("bursts=%d", least_bursts)) least_bursts = 8;
        if (!$value$plusargs("cycles=%d", least_cycles)) least_cycles = 200;
        if (!$value$plusargs("limit=%d", most_cycles)) most_cycles = 20000;
        bursts = 0;
        fired  = 0;

        wait (cycles >= settle_cycles);
        @(posedge update);
        start_time     = $realtime;
        start_in       = energy_in;
        start_load     = energy_load;
        start_stored   = energy_stored;
        start_integral = vout_integral;
        start_cycles   = cycles;
        start_periods  = periods;
        low            = vout;
        high           = vout;
        open_window    = 1'b1;
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, model_bench.model.control);
        end

        forever begin
            @(posedge update);
            if (bursts >= least_bursts && cycles - start_cycles >= least_cycles) begin
                $display("window_start_s = %.9e", start_time * 1e-9);
                $display("window_stop_s = %.9e", $realtime * 1e-9);
                report();
                $finish;
            end
            if (cycles > most_cycles) begin
                $display("error: the window did not close within %0d cycles", most_cycles);
                $finish;
            end
        end
    end
endmodule
