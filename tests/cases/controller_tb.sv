// ----------------------------------------------------------------
// controller_tb.sv  self-checking testbench of the controller
// ----------------------------------------------------------------
`timescale 1ns/1ps

module controller_tb;
    localparam real PERIOD   = 50.0;
    localparam real T_DEC    = 4.0;
    localparam real D        = 9.0;
    localparam int  LOG_SIZE = 2048;
    localparam int  MODE_LATENCY = 8;
    localparam int  N        = 2;
    localparam int  L        = 1;
    localparam int  HEAVY    = 6;
    localparam int  F        = 1;
    localparam int  PAS      = 32;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       fire = 1'b0;
    logic [2:0] mode = 3'b000;
    logic       en, update, trimsel, obssel, test_out;

    controller #(
        .BURST_CYCLES (N),
        .LIGHT_CYCLES (L),
        .HEAVY_WITHIN (HEAVY),
        .FORCED_CYCLES(F),
        .PAS_CYCLES   (PAS)
    ) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------ cycle log
    // Index n is the n-th falling edge. update is taken at the edge, where
    // the V_PAST sampler holds, the other outputs at the edge plus D, where
    // the enable latch of the non-overlap generator closes.
    int   cycle = 0;
    logic en_log       [LOG_SIZE];
    logic update_log   [LOG_SIZE];
    logic trimsel_log  [LOG_SIZE];
    logic obssel_log   [LOG_SIZE];
    logic test_out_log [LOG_SIZE];
    logic fire_log     [LOG_SIZE];
    logic [2:0] mode_log [LOG_SIZE];

    int checks   = 0;
    int failures = 0;
    int mode_cycle;

    // With fire_offset at zero or above, FIRE follows the update pulse
    // instead of the argument of step: it is high in the cycle that starts
    // fire_offset cycles after an update, as a load of fixed size gives.
    int fire_offset = -1;
    int since_update = 0;

    task automatic expect_bit(input string what, input int at, input logic got, input logic want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s at cycle %0d: %b, expected %b", what, at, got, want);
        end
    endtask

    task automatic step(input logic fire_value);
        logic [4:0] outputs;

        @(negedge clk);
        cycle++;
        update_log[cycle] = update;
        if (dut.update_pulse === 1'b1) since_update = 0;
        else                           since_update++;
        if (fire_offset >= 0) fire_value = (since_update == fire_offset);
        #(T_DEC) fire = fire_value;
        #(D - T_DEC);
        en_log[cycle]       = en;
        trimsel_log[cycle]  = trimsel;
        obssel_log[cycle]   = obssel;
        test_out_log[cycle] = test_out;
        fire_log[cycle]     = fire;
        mode_log[cycle]     = dut.mode_sync;
        outputs = {en, update_log[cycle], trimsel, obssel, test_out};
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL unknown output at cycle %0d: en update trimsel obssel test_out = %b", cycle, outputs);
        end
    endtask

    task automatic run(input int cycles, input logic fire_value);
        repeat (cycles) step(fire_value);
    endtask

    // Mode pins change after the decision of the current cycle, before its
    // rising edge. The synchroniser runs on every third clock at least, so
    // the new mode takes effect within MODE_LATENCY cycles.
    task automatic set_mode(input logic [2:0] value);
        mode = value;
    endtask

    task automatic wait_mode(input logic [2:0] value);
        int waited;

        waited = 0;
        do begin
            step(1'b0);
            waited++;
        end while (mode_log[cycle] !== value && waited < MODE_LATENCY + 1);
        mode_cycle = cycle;
        checks++;
        if (mode_log[cycle] !== value) begin
            failures++;
            $display("FAIL mode %b not in effect %0d cycles after the pins changed", value, waited);
        end
    endtask

    // ------------------------------------------------------------ update edges
    // UPDATE must fall while CK is low. A fall while CK is high holds V_PAST
    // in mid-cycle, away from the edge where V_NOW is held.
    always @(negedge update)
        if (rst_n === 1'b1) begin
            checks++;
            if (clk !== 1'b0) begin
                failures++;
                $display("FAIL update fell while clk was high at %0t ns, mode %b", $time / 1000, dut.mode_sync);
            end
        end

    // ------------------------------------------------------------ log checks
    task automatic expect_en(input int first, input int last, input logic want);
        for (int n = first; n <= last; n++) expect_bit("en", n, en_log[n], want);
    endtask

    task automatic expect_update(input int first, input int last, input logic want);
        for (int n = first; n <= last; n++) expect_bit("update", n, update_log[n], want);
    endtask

    task automatic expect_selects(input int first, input int last, input logic trim_want, input logic observe_want);
        for (int n = first; n <= last; n++) begin
            expect_bit("trimsel", n, trimsel_log[n], trim_want);
            expect_bit("obssel", n, obssel_log[n], observe_want);
            expect_bit("test_out", n, test_out_log[n], trim_want & fire_log[n]);
        end
    endtask

    // A single decision fires a burst of length enabled cycles and an
    // update at the falling edge after the last one. The length is N
    // within HEAVY cycles of the last update and L after that.
    task automatic expect_single_burst(input string what, input int start, input int length);
        $display("check %s", what);
        expect_en(start, start + length - 1, 1'b1);
        expect_en(start + length, start + length, 1'b0);
        expect_update(start, start + length - 1, 1'b0);
        expect_update(start + length, start + length, 1'b1);
        expect_update(start + length + 1, start + length + 1, 1'b0);
    endtask

    // ------------------------------------------------------------ sequence
    int base, start, last_update, hold_start;
    logic [2:0] code;

    initial begin
        $display("check reset release and PAS without fire");
        // Power-on reset: a falling edge, as the asynchronous resets need.
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        run(70, 1'b0);
        base = 1;
        expect_update(base, base, 1'b1);
        expect_update(base + 1, base + PAS - 1, 1'b0);
        expect_update(base + PAS, base + PAS, 1'b1);
        expect_update(base + PAS + 1, base + 2 * PAS - 1, 1'b0);
        expect_update(base + 2 * PAS, base + 2 * PAS, 1'b1);
        expect_en(base, base + PAS - F - 1, 1'b0);
        expect_en(base + PAS - F, base + PAS - 1, 1'b1);
        expect_en(base + PAS, base + 2 * PAS - F - 1, 1'b0);
        expect_en(base + 2 * PAS - F, base + 2 * PAS - 1, 1'b1);
        expect_en(base + 2 * PAS, base + 69, 1'b0);
        expect_selects(base, base + 69, 1'b0, 1'b0);

        // single decision long after the last update
        step(1'b1);
        start = cycle;
        run(L + HEAVY - 3, 1'b0);
        expect_single_burst("light burst from one decision", start, L);

        // three decisions in a row restart the count each time
        $display("check burst extension");
        run(3, 1'b1);
        start = cycle - 2;
        run(N + HEAVY - 2, 1'b0);
        expect_en(start, start + N + 1, 1'b1);
        expect_en(start + N + 2, start + N + 2, 1'b0);
        expect_update(start, start + N + 1, 1'b0);
        expect_update(start + N + 2, start + N + 2, 1'b1);
        expect_update(start + N + 3, start + N + 3, 1'b0);

        // a decision in the last burst cycle extends it with no update
        $display("check extension from the last burst cycle");
        step(1'b1);
        start = cycle;
        run(N - 2, 1'b0);
        step(1'b1);
        run(N + 3, 1'b0);
        expect_en(start, start + 2 * N - 2, 1'b1);
        expect_en(start + 2 * N - 1, start + 2 * N - 1, 1'b0);
        expect_update(start, start + 2 * N - 2, 1'b0);
        expect_update(start + 2 * N - 1, start + 2 * N - 1, 1'b1);
        expect_update(start + 2 * N, start + 2 * N, 1'b0);

        // forced burst and update 32 cycles after the last update
        $display("check PAS interval after a fired burst");
        last_update = start + 2 * N - 1;
        run(last_update + PAS + 1 - cycle, 1'b0);
        expect_update(last_update + 1, last_update + PAS - 1, 1'b0);
        expect_update(last_update + PAS, last_update + PAS, 1'b1);
        expect_en(last_update + 1, last_update + PAS - F - 1, 1'b0);
        expect_en(last_update + PAS - F, last_update + PAS - 1, 1'b1);
        expect_en(last_update + PAS, last_update + PAS, 1'b0);

        // fire held high: updates forced in mid-burst every 32 cycles
        $display("check forced update in a continuous burst");
        last_update = last_update + PAS;
        run(last_update + 1 - cycle, 1'b0);
        hold_start = cycle + 1;
        run(75, 1'b1);
        run(N + 4, 1'b0);
        expect_en(hold_start, hold_start + 73 + N, 1'b1);
        for (int n = last_update + 1; n < hold_start + 75; n++)
            expect_update(n, n, ((n - last_update) % PAS) == 0);
        // The burst outlives fire by N - 1 cycles and ends in an update of
        // its own.
        expect_en(hold_start + 74 + N, hold_start + 76 + N, 1'b0);
        expect_update(hold_start + 74 + N, hold_start + 74 + N, 1'b1);
        expect_update(hold_start + 75 + N, hold_start + 76 + N, 1'b0);

        // A fired burst that is still running when the PAS counter would
        // start one ends on time, with no forced extension.
        $display("check fired burst over the PAS start");
        last_update = hold_start + 74 + N;
        run(last_update + PAS - F - N - cycle, 1'b0);
        step(1'b1);
        start = cycle;
        run(N + 4, 1'b0);
        expect_single_burst("fired burst over the PAS start", start, L);
        expect_en(start + L + 1, start + L + 1, 1'b0);

        // The comparator cannot fire at an update edge, because V_PAST and
        // V_NOW are held there from the same output. A burst that runs into
        // the forced update therefore ends one cycle later and needs an
        // update of its own right after the forced one.
        $display("check burst released at the forced update");
        run(4, 1'b0);
        for (int n = 0; n <= PAS && update_log[cycle] !== 1'b1; n++) step(1'b0);
        last_update = cycle;
        step(1'b0);
        hold_start = cycle + 1;
        run(last_update + PAS - 1 - cycle, 1'b1);
        run(N + 4, 1'b0);
        expect_update(last_update + 1, last_update + PAS - 1, 1'b0);
        expect_update(last_update + PAS, last_update + PAS, 1'b1);
        expect_en(hold_start, last_update + PAS + N - 2, 1'b1);
        expect_en(last_update + PAS + N - 1, last_update + PAS + N + 3, 1'b0);
        expect_update(last_update + PAS + N - 1, last_update + PAS + N - 1, 1'b1);
        expect_update(last_update + PAS + N, last_update + PAS + N + 3, 1'b0);

        // trim
        $display("check trim mode");
        set_mode(3'b100);
        wait_mode(3'b100);
        for (int n = 0; n < 40; n++) step(n % 3 == 0);
        expect_en(mode_cycle, mode_cycle + 40, 1'b0);
        expect_update(mode_cycle, mode_cycle + 40, 1'b1);
        expect_selects(mode_cycle, mode_cycle + 40, 1'b1, 1'b0);

        // trim back to normal forces one update
        $display("check update after trim to normal");
        set_mode(3'b000);
        wait_mode(3'b000);
        run(6, 1'b0);
        expect_update(mode_cycle, mode_cycle, 1'b1);
        expect_update(mode_cycle + 1, mode_cycle + 6, 1'b0);
        expect_en(mode_cycle, mode_cycle + 6, 1'b0);
        expect_selects(mode_cycle, mode_cycle + 6, 1'b0, 1'b0);
        step(1'b1);
        start = cycle;
        run(6, 1'b0);
        expect_single_burst("burst after trim", start, L);

        // constant density
        $display("check constant density mode");
        set_mode(3'b001);
        wait_mode(3'b001);
        for (int n = 0; n < 42; n++) step(n % 5 == 0);
        expect_en(mode_cycle, mode_cycle + 42, 1'b1);
        expect_update(mode_cycle, mode_cycle + 42, 1'b0);
        expect_selects(mode_cycle, mode_cycle + 42, 1'b0, 1'b0);

        // freeze V_PAST
        $display("check freeze mode");
        set_mode(3'b010);
        wait_mode(3'b010);
        step(1'b0);
        step(1'b1);
        start = cycle;
        run(40, 1'b0);
        expect_en(mode_cycle, mode_cycle + 1, 1'b0);
        expect_en(start, start + N - 1, 1'b1);
        expect_en(start + N, start + N, 1'b0);
        expect_update(mode_cycle, start + 40, 1'b0);
        expect_selects(mode_cycle, start + 40, 1'b0, 1'b0);

        $display("check update after freeze to normal");
        set_mode(3'b000);
        wait_mode(3'b000);
        run(4, 1'b0);
        expect_update(mode_cycle, mode_cycle, 1'b1);
        expect_update(mode_cycle + 1, mode_cycle + 4, 1'b0);

        // observe
        $display("check observe mode");
        set_mode(3'b011);
        wait_mode(3'b011);
        step(1'b0);
        expect_selects(mode_cycle - 1, mode_cycle - 1, 1'b0, 1'b0);
        expect_selects(mode_cycle, mode_cycle + 1, 1'b0, 1'b1);
        expect_update(mode_cycle, mode_cycle, 1'b1);
        expect_update(mode_cycle + 1, mode_cycle + 1, 1'b0);
        step(1'b1);
        start = cycle;
        run(6, 1'b0);
        expect_single_burst("burst in observe mode", start, N);
        expect_selects(start, start + 6, 1'b0, 1'b1);

        // spare codes decode as normal
        for (int code = 5; code <= 7; code++) begin
            $display("check spare mode %b", 3'(code));
            set_mode(3'(code));
            wait_mode(3'(code));
            step(1'b0);
            expect_update(mode_cycle, mode_cycle, 1'b1);
            expect_update(mode_cycle + 1, mode_cycle + 1, 1'b0);
            step(1'b1);
            start = cycle;
            run(6, 1'b0);
            expect_single_burst("burst in a spare mode", start, N);
            expect_selects(mode_cycle, start + 6, 1'b0, 1'b0);
        end

        // burst length by the time since the last update
        run(HEAVY, 1'b0);
        step(1'b1);
        start = cycle;
        run(L + HEAVY - 2, 1'b0);
        expect_single_burst("light burst before the length checks", start, L);
        last_update = start + L;
        run(last_update + HEAVY - 2 - cycle, 1'b0);
        step(1'b1);
        start = cycle;
        run(N + HEAVY - 1, 1'b0);
        expect_single_burst("heavy burst one cycle inside the heavy window", start, N);
        last_update = start + N;
        run(last_update + HEAVY - 1 - cycle, 1'b0);
        step(1'b1);
        start = cycle;
        run(L + 3, 1'b0);
        expect_single_burst("light burst just outside the heavy window", start, L);

        // Trim mode's UPDATE ends at its last falling edge, where V_PAST
        // holds the pad level, and not after the rising edge that leaves it.
        for (int n = 0; n < 2; n++) begin
            code = n == 0 ? 3'b010 : 3'b001;
            $display("check trim to %b", code);
            set_mode(3'b100);
            wait_mode(3'b100);
            run(6, 1'b0);
            set_mode(code);
            wait_mode(code);
            run(6, 1'b0);
            expect_update(mode_cycle - 1, mode_cycle - 1, 1'b1);
            expect_update(mode_cycle, mode_cycle + 6, 1'b0);
        end

        // A burst that ends at a count of four clears the PAS counter
        // before bit 1 can fall, and a synchroniser clocked by that fall
        // ticked only once in five cycles.
        $display("check mode changes with updates every five cycles");
        set_mode(3'b000);
        wait_mode(3'b000);
        fire_offset = 3;
        run(24, 1'b0);
        set_mode(3'b011);
        wait_mode(3'b011);
        set_mode(3'b000);
        wait_mode(3'b000);
        fire_offset = -1;
        run(6, 1'b0);

        // In freeze mode FIRE can come in a cycle that starts with an update,
        // and the PAS count then never passes one.
        $display("check leaving freeze with FIRE in every update cycle");
        set_mode(3'b010);
        wait_mode(3'b010);
        step(1'b1);
        fire_offset = 0;
        run(12, 1'b0);
        set_mode(3'b000);
        wait_mode(3'b000);
        expect_update(mode_cycle, mode_cycle, 1'b1);
        fire_offset = -1;
        run(6, 1'b0);

        // reset in mid-burst
        $display("check reset during a burst");
        set_mode(3'b000);
        run(3, 1'b0);
        step(1'b1);
        @(posedge clk);
        #10 rst_n = 1'b0;
        fire = 1'b0;
        repeat (2) begin
            @(negedge clk);
            expect_bit("en in reset", cycle, en, 1'b1);
            @(posedge clk);
        end
        #10 rst_n = 1'b1;
        start = cycle + 1;
        run(6, 1'b0);
        expect_update(start, start, 1'b1);
        expect_update(start + 1, start + 5, 1'b0);
        expect_en(start, start + 5, 1'b0);

        // A reset released while CK is low has held V_PAST at its last
        // falling edge, so UPDATE falls at the release and the PAS interval
        // starts from that edge.
        $display("check reset released while the clock is low");
        step(1'b1);
        @(negedge clk);
        #(D + 3) rst_n = 1'b0;
        fire = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(D + 3) rst_n = 1'b1;
        start = cycle + 1;
        run(PAS + 2, 1'b0);
        expect_update(start, start + PAS - 2, 1'b0);
        expect_update(start + PAS - 1, start + PAS - 1, 1'b1);
        expect_en(start, start + PAS - F - 2, 1'b0);
        expect_en(start + PAS - F - 1, start + PAS - 2, 1'b1);

        $display("controller_tb: checks = %0d failures = %0d", checks, failures);
        $finish;
    end
endmodule
