// ----------------------------------------------------------------
// logic_reset.sv  known controller outputs after reset
// ----------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset;
    localparam real PERIOD     = 50.0;
    localparam real T_DEC      = 4.0;
    // Shorter than the 22 ns reset of the converter benches
    localparam real RESET_TIME = 20.0;
    localparam real STEP       = 0.5;
    localparam int  EPISODES   = 400;
    localparam int  SEED       = 7411;

    logic       clock_running = 1'b0;
    logic       clk   = 1'b1;
    logic       rst_n = 1'b1;
    logic       fire  = 1'b0;
    logic [2:0] mode  = 3'b000;

    // One controller sees the clock idle high before it starts, the other
    // idle low, since the clock gate latches are transparent only while
    // their clock is low.
    logic [4:0] outputs [2];

    controller idle_high (
        .clk     (clk),
        .rst_n   (rst_n),
        .fire    (fire),
        .mode    (mode),
        .en      (outputs[0][4]),
        .update  (outputs[0][3]),
        .trimsel (outputs[0][2]),
        .obssel  (outputs[0][1]),
        .test_out(outputs[0][0])
    );

    controller idle_low (
        .clk     (!clk),
        .rst_n   (rst_n),
        .fire    (fire),
        .mode    (mode),
        .en      (outputs[1][4]),
        .update  (outputs[1][3]),
        .trimsel (outputs[1][2]),
        .obssel  (outputs[1][1]),
        .test_out(outputs[1][0])
    );

    always #(PERIOD / 2) if (clock_running) clk = !clk;

    int seed = SEED;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // ------------------------------------------------------------ inputs
    // FIRE is decided a little after each falling edge, high in about a
    // third of the cycles, so bursts run often. MODE moves now and then
    // to any code.
    always @(negedge clk) begin
        #(T_DEC) fire = random_below(3) == 0;
        if (random_below(40) == 0) mode = random_below(8);
    end

    // ------------------------------------------------------------ checks
    // Every output of both controllers is sampled every STEP from the end
    // of the reset time until the next assertion. An output that is unknown
    // at any sample counts once for the episode.
    int checks          = 0;
    int unknown_outputs = 0;
    int resets_in_burst = 0;
    int resets_unclocked = 0;
    int episode         = 0;
    logic [4:0] unknown_seen [2];

    task automatic watch(input realtime length);
        realtime finish;

        finish = $realtime + length;
        while ($realtime < finish) begin
            for (int unit = 0; unit < 2; unit++)
                for (int bit_index = 0; bit_index < 5; bit_index++)
                    if (outputs[unit][bit_index] !== 1'b0 && outputs[unit][bit_index] !== 1'b1)
                        unknown_seen[unit][bit_index] = 1'b1;
            checks++;
            #(STEP);
        end
    endtask

    task automatic close_episode();
        for (int unit = 0; unit < 2; unit++)
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                if (unknown_seen[unit][bit_index]) begin
                    unknown_outputs++;
                    $display("FAIL %s output %0d unknown in episode %0d",
                             unit == 0 ? "idle_high" : "idle_low", bit_index, episode);
                end
                unknown_seen[unit][bit_index] = 1'b0;
            end
        episode++;
    endtask

    // Asserts reset, waits the reset time and watches the outputs for the
    // rest of the pulse and for the given time after release.
    task automatic reset_episode(input realtime width, input realtime after);
        if (outputs[0][4] === 1'b1 || outputs[1][4] === 1'b1) resets_in_burst++;
        if (!clock_running) resets_unclocked++;
        rst_n = 1'b0;
        #(RESET_TIME);
        watch(width - RESET_TIME);
        rst_n = 1'b1;
        watch(after);
        close_episode();
    endtask

    initial begin
        for (int unit = 0; unit < 2; unit++) unknown_seen[unit] = '0;

        // Power-up: registers unknown, the clock stopped, then reset
        #(1 + random_below(40));
        reset_episode(RESET_TIME + random_below(60), 30.0 + random_below(30));
        #(random_below(50));
        clock_running = 1'b1;
        watch(20 * PERIOD);
        close_episode();

        // Clock started inside reset
        clock_running = 1'b0;
        #(random_below(30));
        rst_n = 1'b0;
        #(RESET_TIME);
        watch(random_below(40));
        clock_running = 1'b1;
        watch(2 * PERIOD);
        rst_n = 1'b1;
        watch(10 * PERIOD);
        close_episode();

        // Random times in a running clock, most in a burst
        for (int n = 0; n < EPISODES; n++) begin
            #(random_below(int'(40 * PERIOD)) + 0.001 * random_below(1000));
            if (n % 4 != 0)
                for (int wait_steps = 0; wait_steps < 200 && outputs[0][4] !== 1'b1; wait_steps++)
                    #(0.25);
            reset_episode(RESET_TIME + random_below(int'(4 * PERIOD)) + 0.001 * random_below(1000),
                          5 * PERIOD);
        end

        // Clock stopped low and high, then reset
        for (int level = 0; level < 2; level++) begin
            wait (clk === level[0]);
            clock_running = 1'b0;
            #(1 + random_below(30));
            reset_episode(RESET_TIME + random_below(40), 20.0);
            clock_running = 1'b1;
            watch(10 * PERIOD);
            close_episode();
        end

        $display("episodes = %0d", episode);
        $display("resets_in_burst = %0d", resets_in_burst);
        $display("resets_unclocked = %0d", resets_unclocked);
        $display("samples = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
