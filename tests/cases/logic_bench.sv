// ----------------------------------------------------------------
// logic_bench.sv  controller sequence checks in the model loop
// ----------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;
    localparam real PERIOD       = 50.0;
    localparam real T_DEC        = 4.0;
    localparam real D            = 9.0;
    localparam int  N            = 2;
    localparam int  L            = 1;
    localparam int  HEAVY        = 6;
    localparam int  F            = 1;
    localparam int  PAS          = 32;
    localparam int  MODE_LATENCY = 9;
    localparam int  SEED         = 20261;

    localparam logic [2:0] NORMAL   = 3'b000;
    localparam logic [2:0] CONSTANT = 3'b001;
    localparam logic [2:0] FREEZE   = 3'b010;
    localparam logic [2:0] OBSERVE  = 3'b011;
    localparam logic [2:0] TRIM     = 3'b100;

    localparam real NO_LOAD    = 1e-6;
    localparam real LIGHT_LOAD = 50e-6;
    localparam real HEAVY_LOAD = 200e-6;
    localparam real OVERLOAD   = 1e-3;

    localparam logic [4:0] TRIM_NOMINAL = 5'b01101;
    localparam logic [4:0] TRIM_LOWEST  = 5'b00000;

    logic       clk   = 1'b1;
    logic       rst_n = 1'b1;
    logic [2:0] mode  = NORMAL;
    logic [4:0] trim  = TRIM_NOMINAL;

    real        vin          = 1.2;
    real        load_current = NO_LOAD;
    real        pad_now      = 0.576;
    real        pad_past     = 0.591;

    // Starts near the operating point, so the first cases need no start-up
    amrhalfrail_model #(
        .V_START(0.57)
    ) loop (
        .ck      (clk),
        .rst_n   (rst_n),
        .mode    (mode),
        .trim    (trim),
        .vin     (vin),
        .iload   (load_current),
        .pad_now (pad_now),
        .pad_past(pad_past)
    );

    // ------------------------------------------------------------ controller pins
    // The checks follow the controller's own clock, which the loop may
    // delay from CK.
    wire       controller_clock = loop.control.clk;
    wire       fire             = loop.control.fire;
    wire       en               = loop.control.en;
    wire       update           = loop.control.update;
    wire       trimsel          = loop.control.trimsel;
    wire       obssel           = loop.control.obssel;
    wire       test_out         = loop.control.test_out;
    wire [2:0] mode_in_effect   = loop.control.mode_sync;

    always #(PERIOD / 2) clk = !clk;

    int checks   = 0;
    int failures = 0;
    int cycle    = 0;
    int seed     = SEED;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [2:0] random_code();
        int code;

        code = 1 + random_below(7);
        return code[2:0];
    endfunction

    task automatic expect_bit(input string what, input logic got, input logic want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s at cycle %0d (%0t ps): %b, expected %b, mode %b",
                     what, cycle, $time, got, want, mode_in_effect);
        end
    endtask

    task automatic expect_true(input string what, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at cycle %0d (%0t ps), mode %b", what, cycle, $time, mode_in_effect);
        end
    endtask

    function automatic logic loop_mode(input logic [2:0] code);
        return code != CONSTANT && code != TRIM;
    endfunction

    function automatic logic masked_mode(input logic [2:0] code);
        return code == CONSTANT || code == FREEZE;
    endfunction

    // ------------------------------------------------------------ reference sequence
    // The expected outputs of each cycle follow from the architecture's
    // sequence, from FIRE as the loop gives it and from the mode in effect.
    // The mode is read from the synchroniser, whose latency is checked on
    // its own below.
    int         count_since_update = 0;
    int         burst_left         = 0;
    logic       update_due         = 1'b1;
    logic [2:0] previous_mode      = NORMAL;
    logic       reset_seen         = 1'b0;
    logic       en_before          = 1'b0;
    logic       update_before      = 1'b0;
    int         age_of_past        = 0;

    // Coverage, counted as the sequence runs
    int light_bursts, heavy_bursts, extended_bursts, forced_bursts, forced_in_burst;
    int update_pairs, fire_at_update, resets_in_burst, trim_decisions, mode_changes;
    int burst_over_pas_start, fire_in_last_cycle, fire_window_inside, fire_window_outside;
    int pair_idle  [8][8];
    int pair_burst [8][8];

    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge controller_clock) reset_seen = !rst_n;

    // Burst in progress: its length so far, and 0 forced, 1 light, 2 heavy
    int run_length = 0;
    int run_kind   = 0;

    always @(negedge controller_clock) begin : reference
        logic       update_at_edge, in_reset, burst, heavy, pas_start, trigger, active, burst_end, due;
        logic       fired;
        logic [2:0] code;
        int         left_next;

        update_at_edge = update;
        #(D);
        cycle++;
        in_reset = reset_seen;
        code     = mode_in_effect;
        fired    = fire;

        if (in_reset) begin
            count_since_update = 0;
            burst_left         = 0;
            update_due         = 1'b1;
            expect_bit("mode in reset", code === NORMAL, 1'b1);
        end else if (code !== previous_mode) begin
            update_due = 1'b1;
            mode_changes++;
            if (en_before) pair_burst[previous_mode][code]++;
            else           pair_idle[previous_mode][code]++;
        end
        if (update_due) count_since_update = 0;

        // outputs of this cycle
        burst     = burst_left != 0;
        heavy     = burst || count_since_update < HEAVY;
        pas_start = count_since_update == PAS - F && !burst;
        trigger   = loop_mode(code) && (fired || pas_start);
        active    = trigger || burst;
        left_next = trigger ? (fired ? (heavy ? N - 1 : L - 1) : F - 1) : burst ? burst_left - 1 : 0;
        burst_end = active && left_next == 0;

        expect_bit("update", update_at_edge,
                   code == TRIM || (update_due && !masked_mode(code)));
        expect_bit("en", en, !rst_n || code == CONSTANT || (loop_mode(code) && active));
        expect_bit("trimsel", trimsel, code == TRIM);
        expect_bit("obssel", obssel, code == OBSERVE);
        expect_bit("test_out", test_out, code == TRIM && fired);
        if ((^{en, update_at_edge, trimsel, obssel, test_out}) === 1'bx) begin
            failures++;
            $display("FAIL unknown output at cycle %0d, en update trimsel obssel test_out %b",
                     cycle, {en, update_at_edge, trimsel, obssel, test_out});
        end

        // V_PAST is never older than the PAS interval in a mode that updates it
        if (update_at_edge === 1'b1) age_of_past = 0;
        else                         age_of_past++;
        if (!in_reset && loop_mode(code) && !masked_mode(code))
            expect_true("V_PAST older than the PAS interval", age_of_past < PAS);
        if (masked_mode(code) || in_reset) age_of_past = 0;

        // coverage
        if (!in_reset && loop_mode(code)) begin
            if (update_at_edge && en) forced_in_burst++;
            if (update_at_edge && update_before) update_pairs++;
            if (update_at_edge && fired) fire_at_update++;
            if (trigger && !burst && !fired) forced_bursts++;
            if (fired && burst) extended_bursts++;
            if (fired && burst_left == 1) fire_in_last_cycle++;
            if (burst && count_since_update == PAS - F) burst_over_pas_start++;
            if (fired && !burst && count_since_update == HEAVY - 1) fire_window_inside++;
            if (fired && !burst && count_since_update == HEAVY) fire_window_outside++;
            if (active && !burst) begin
                run_length = 0;
                run_kind   = !fired ? 0 : heavy ? 2 : 1;
            end
            if (active) run_length++;
            if (burst_end && run_kind == 1 && run_length == L) light_bursts++;
            if (burst_end && run_kind == 2 && run_length == N) heavy_bursts++;
        end
        if (!in_reset && code == TRIM) trim_decisions += fired;

        // next cycle
        due = burst_end || count_since_update == PAS - 1;
        burst_left         = left_next;
        count_since_update = due ? 0 : count_since_update + 1;
        update_due         = due;
        previous_mode      = code;
        en_before          = en;
        update_before      = update_at_edge;
    end

    // ------------------------------------------------------------ update edges
    // UPDATE must fall while CK is low. A fall while CK is high holds V_PAST
    // in mid-cycle, away from the edge where V_NOW is held.
    logic [2:0] mode_before_edge = NORMAL;

    always @(posedge controller_clock) mode_before_edge <= mode_in_effect;

    realtime released = -1.0;

    always @(posedge rst_n) released = $realtime;

    always @(negedge update)
        if (rst_n === 1'b1) begin
            checks++;
            if (controller_clock !== 1'b0) begin
                failures++;
                if ($realtime - released < PERIOD)
                    $display("FAIL update fell while clk was high at %0t ps, first rising edge after reset release",
                             $time);
                else
                    $display("FAIL update fell while clk was high at %0t ps, mode %b after %b",
                             $time, mode_in_effect, mode_before_edge);
            end
        end

    // ------------------------------------------------------------ mode pins
    // Pins change after the decision of a cycle, at a random point of the
    // low phase. The latency is the count of rising edges up to the one at
    // which the new mode takes effect.
    task automatic set_mode(input logic [2:0] value);
        int latency;

        @(negedge clk);
        #(D + 1 + random_below(14));
        mode = value;
        latency = 0;
        while (mode_in_effect !== value && latency <= MODE_LATENCY) begin
            @(posedge controller_clock);
            #1 latency++;
        end
        if (mode_in_effect !== value)
            expect_true($sformatf("mode %b not in effect %0d cycles after the pins changed, %0.0f uA",
                                  value, latency, load_current * 1e6), 1'b0);
        else
            expect_true($sformatf("mode %b in effect after %0d cycles, more than %0d, %0.0f uA",
                                  value, latency, MODE_LATENCY, load_current * 1e6),
                        latency <= MODE_LATENCY);
        @(negedge clk);
    endtask

    task automatic run(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // Pads step around the trim level, so FIRE changes every few cycles
    task automatic run_trim(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            #1 pad_past = pad_now + 1e-3 * (random_below(40));
        end
    endtask

    task automatic run_mode(input logic [2:0] value, input int cycles);
        if (value == TRIM) run_trim(cycles);
        else               run(cycles);
    endtask

    // ------------------------------------------------------------ reset
    // Assertion and release fall at random points away from the clock edges
    // and from the check instants.
    task automatic reset_pulse(input int cycles, input logic release_high);
        if (random_below(2)) begin
            @(posedge clk);
            #(1 + random_below(22));
        end else begin
            @(negedge clk);
            #(D + 1 + random_below(14));
        end
        if (en === 1'b1) resets_in_burst++;
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        if (release_high) #(1 + random_below(22));
        else begin
            @(negedge clk);
            #(D + 1 + random_below(14));
        end
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------ scenarios
    int   missing     = 0;
    logic forcing     = 1'b0;
    logic forced_fire = 1'b0;

    always @(negedge controller_clock)
        if (forcing) #(T_DEC) forced_fire = update_due;

    task automatic mode_pair(input logic [2:0] from, input logic [2:0] to, input logic in_burst);
        int reached;

        load_current = in_burst ? OVERLOAD : NO_LOAD;
        for (int attempt = 0; attempt < 6; attempt++) begin
            reached = in_burst ? pair_burst[from][to] : pair_idle[from][to];

            // Constant density brings VOUT back to VIN/2 and normal mode
            // takes V_PAST there, so a frozen V_PAST or a pad level left by
            // the last pair cannot keep the loop firing.
            if (!in_burst) begin
                set_mode(CONSTANT);
                run(12);
                set_mode(NORMAL);
                run(8);
            end
            set_mode(from);
            run_mode(from, 12 + random_below(5));
            set_mode(to);
            run_mode(to, 10);
            if ((in_burst ? pair_burst[from][to] : pair_idle[from][to]) > reached) break;
        end
    endtask

    initial begin
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                pair_idle[from][to]  = 0;
                pair_burst[from][to] = 0;
            end

        // power-on reset with a falling edge, as the asynchronous resets need
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;

        $display("case PAS without fire");
        load_current = NO_LOAD;
        run(100);

        $display("case light and heavy load");
        load_current = LIGHT_LOAD;
        run(200);
        load_current = HEAVY_LOAD;
        run(200);

        $display("case loads across the heavy-load window");
        for (int step = 0; step < 9; step++) begin
            load_current = 60e-6 + 10e-6 * step;
            run(60);
            set_mode(OBSERVE);
            run(20 + random_below(4));
            set_mode(NORMAL);
            run(20);
        end

        $display("case burst held by FIRE past the periodic update");
        load_current = OVERLOAD;
        run(200);

        $display("case FIRE held through updates at the lowest trim code");
        trim = TRIM_LOWEST;
        load_current = HEAVY_LOAD;
        run(120);
        trim = TRIM_NOMINAL;
        load_current = LIGHT_LOAD;
        run(60);

        $display("case mode changes");
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (from != to) begin
                    if (from[2:0] != TRIM)     mode_pair(from[2:0], to[2:0], 1'b1);
                    if (from[2:0] != CONSTANT) mode_pair(from[2:0], to[2:0], 1'b0);
                end
        set_mode(NORMAL);
        load_current = HEAVY_LOAD;
        run(80);

        $display("case spare codes under load");
        for (int code = 5; code <= 7; code++) begin
            set_mode(code[2:0]);
            load_current = LIGHT_LOAD;
            run(70);
            load_current = HEAVY_LOAD;
            run(70);
        end
        set_mode(NORMAL);

        // The model does not hold this pattern by itself, so the decision is
        // forced. FIRE comes in every cycle that starts with an update and
        // not in the next, which V_PAST frozen above VOUT allows, and the
        // PAS count then never reaches two.
        $display("case leaving freeze while FIRE comes in every update cycle");
        load_current = LIGHT_LOAD;
        set_mode(FREEZE);
        run(40);
        forced_fire = 1'b0;
        force loop.fire = forced_fire;
        forcing = 1'b1;
        run(40);
        set_mode(NORMAL);
        run(40);
        forcing = 1'b0;
        release loop.fire;
        set_mode(NORMAL);
        run(20);

        $display("case reset in mid-burst");
        load_current = OVERLOAD;
        for (int n = 0; n < 16; n++) begin
            run(random_below(40));
            wait (en === 1'b1);
            reset_pulse(1 + random_below(3), n % 2 == 0);
            run(20);
        end
        for (int n = 0; n < 8; n++) begin
            set_mode(random_code());
            reset_pulse(2, n % 2 == 1);
            run(40);
        end
        load_current = LIGHT_LOAD;
        run(100);

        // ------------------------------------------------------------ coverage
        // A case that the loop never reached counts as a failure.
        cover_count("light bursts", light_bursts);
        cover_count("heavy bursts", heavy_bursts);
        cover_count("bursts extended by FIRE", extended_bursts);
        cover_count("FIRE in the last cycle of a burst", fire_in_last_cycle);
        cover_count("decisions in the last heavy cycle", fire_window_inside);
        cover_count("decisions in the first light cycle", fire_window_outside);
        cover_count("PAS forced bursts", forced_bursts);
        cover_count("fired bursts over the PAS start", burst_over_pas_start);
        cover_count("forced updates in mid-burst", forced_in_burst);
        cover_count("updates in two cycles in a row", update_pairs);
        cover_count("FIRE at an update edge", fire_at_update);
        cover_count("resets in mid-burst", resets_in_burst);
        cover_count("FIRE decisions in trim mode", trim_decisions);
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (from != to) begin
                    if (from[2:0] != TRIM)
                        cover_count($sformatf("change %b to %b in mid-burst", from[2:0], to[2:0]),
                                    pair_burst[from][to]);
                    if (from[2:0] != CONSTANT)
                        cover_count($sformatf("change %b to %b between bursts", from[2:0], to[2:0]),
                                    pair_idle[from][to]);
                end

        $display("cycles = %0d", cycle);
        $display("mode_changes = %0d", mode_changes);
        $display("uncovered = %0d", missing);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic cover_count(input string what, input int count);
        checks++;
        $display("cover %-40s %0d", what, count);
        if (count == 0) begin
            failures++;
            missing++;
            $display("FAIL case never reached: %s", what);
        end
    endtask
endmodule
